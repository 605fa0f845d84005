Model pass unit: current of one unit switched on and one switched off against VOUT, at three supplies

.include @HEADER@
.include @CELLS@

* supply, and control lines from flop outputs that follow it
vvin vin 0 {vdd}
eon on_high 0 vin 0 1
voff on_low 0 0

* one VOUT source for both units, each through its own ammeter
vsweep vout 0 1.2
vsense_on vout out_on 0
vsense_off vout out_off 0
xon on_high vin out_on 0 ldo_pass_unit
xoff on_low vin out_off 0 ldo_pass_unit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* VOUT from 0 to the top of the supply range at VIN 1.71, 1.80 and 1.89 V,
* whatever the corner's own vdd; the stop value sits above 1.89 V so that
* rounding keeps the last supply
dc vsweep 0 1.89 5m vvin 1.71 1.8945 0.09
let on_current = -i(vsense_on)
let off_current = -i(vsense_off)
wrdata pass_unit.dat on_current off_current v(vin)
.endc

.end
