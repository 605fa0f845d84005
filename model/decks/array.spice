Model pass array: VOUT at codes around the operating code, with the divider and output cap

.include @HEADER@
.include @CELLS@
.include @ROOT@/netlist/ldo_pass_array.spice

vvin vin 0 {vdd}

* thermometer lines; coarse code n turns on units 0 to n - 1, the fine array is left out
@LINES@

xarray @PORTS@ vin vout 0 ldo_pass_array
xdivider vout tap_upper tap_lower tap_outer_upper tap_outer_lower 0 ldo_divider
xcap vout 0 ldo_output_cap

* A plain current sink has no clamp to give a second operating point. Its AC
* current gives the output node's admittance.
iload vout 0 dc 0.5m ac 1

.control
set num_threads=1
option numdgt=10
@OPERATING_POINTS@

* output capacitance at the operating code of the step load
@CAPACITANCE_CODE@
ac lin 1 1meg 1meg
let output_capacitance = -imag(1 / v(vout)) / (2 * pi * 1e6)
print output_capacitance
.endc

.end
