Model fine array: current of each fine bit switched on against VOUT, at three supplies

.include @HEADER@
.include @CELLS@

* supply, and control lines from flop outputs that follow it
vvin vin 0 {vdd}
eon on_high 0 vin 0 1
voff on_low 0 0

* one VOUT source for every array, each through its own ammeter
* Array off has every bit off, array k bit k alone on.
vsweep vout 0 1.2
vsense_off vout out_off 0
xoff on_low on_low on_low on_low on_low on_low on_low vin out_off 0 ldo_fine_array
vsense_bit0 vout out_bit0 0
xbit0 on_high on_low on_low on_low on_low on_low on_low vin out_bit0 0 ldo_fine_array
vsense_bit1 vout out_bit1 0
xbit1 on_low on_high on_low on_low on_low on_low on_low vin out_bit1 0 ldo_fine_array
vsense_bit2 vout out_bit2 0
xbit2 on_low on_low on_high on_low on_low on_low on_low vin out_bit2 0 ldo_fine_array
vsense_bit3 vout out_bit3 0
xbit3 on_low on_low on_low on_high on_low on_low on_low vin out_bit3 0 ldo_fine_array
vsense_bit4 vout out_bit4 0
xbit4 on_low on_low on_low on_low on_high on_low on_low vin out_bit4 0 ldo_fine_array
vsense_bit5 vout out_bit5 0
xbit5 on_low on_low on_low on_low on_low on_high on_low vin out_bit5 0 ldo_fine_array
vsense_bit6 vout out_bit6 0
xbit6 on_low on_low on_low on_low on_low on_low on_high vin out_bit6 0 ldo_fine_array

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* the same sweep as the pass unit's, so both tables share their VOUT points
dc vsweep 0 1.89 5m vvin 1.71 1.8945 0.09
let off_current = -i(vsense_off)
let bit0_current = -i(vsense_bit0)
let bit1_current = -i(vsense_bit1)
let bit2_current = -i(vsense_bit2)
let bit3_current = -i(vsense_bit3)
let bit4_current = -i(vsense_bit4)
let bit5_current = -i(vsense_bit5)
let bit6_current = -i(vsense_bit6)
wrdata fine_array.dat off_current bit0_current bit1_current bit2_current bit3_current bit4_current bit5_current bit6_current v(vin)
.endc

.end
