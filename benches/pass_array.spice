Pass array: VOUT with 100 units on and a 0.5 mA load

.include ../netlist/ldo_pass_unit.spice
.include ../netlist/ldo_pass_array.spice

.param vdd=1.8

* supply, thermometer lines at the code of 100, load
vvin vin 0 {vdd}
vhigh high 0 {vdd}
iload vout 0 0.5m

xarray
+ high high high high high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high high high high high high high
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vin vout 0 ldo_pass_array

.control
set num_threads=1
save v(vout) v(vin)
tran 10n 2u
meas tran vout avg v(vout) from=1u to=2u
meas tran supply avg v(vin) from=1u to=2u
let unit_kohm = 100 * (supply - vout) / 0.5e-3 / 1000
echo "unit_kohm = $&unit_kohm"
.endc

.end
