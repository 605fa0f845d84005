Model comparator noise and preamplifier pole, on the divider with the VREF source

.include @HEADER@
.include @CELLS@

* supply, reference, and the clock held low, the StrongARM's reset phase
vvin vin 0 {vdd}
.include @ROOT@/benches/reference.spice
vclk clk 0 0

* VOUT, moved to each threshold in turn
vset vout 0 dc 1.230769 ac 1

xdivider vout tap_upper tap_lower tap_outer_upper tap_outer_lower 0 ldo_divider
xupper tap_upper vref clk above vin 0 ldo_comparator
xlower vref tap_lower clk below vin 0 ldo_comparator
xouter_upper tap_outer_upper vref clk far_above vin 0 ldo_comparator
xouter_lower vref tap_outer_lower clk far_below vin 0 ldo_comparator

cabove above 0 2f
cbelow below 0 2f
cfar_above far_above 0 2f
cfar_below far_below 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* upper comparator at its threshold
ac dec 20 1k 10g
wrdata ac_upper.dat v(xupper.pre_a,xupper.pre_b) v(tap_upper)
noise v(xupper.pre_a,xupper.pre_b) vset dec 20 1k 10g
print onoise_total
setplot previous
wrdata noise_upper.dat onoise_spectrum

* lower comparator at its threshold
alter vset dc = 1.170732
ac dec 20 1k 10g
wrdata ac_lower.dat v(xlower.pre_a,xlower.pre_b) v(tap_lower)
noise v(xlower.pre_a,xlower.pre_b) vset dec 20 1k 10g
print onoise_total
setplot previous
wrdata noise_lower.dat onoise_spectrum
.endc

.end
