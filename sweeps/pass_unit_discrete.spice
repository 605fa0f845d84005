Pass unit on the kit's discrete resistor models, outside sign-off

* The header beside the deck holds the corner's plain ngspice model files,
* its temperature and vdd. It is written by `make unit-models`.
.include header.spice
.include ../../../../netlist/ldo_pass_unit.spice

vvin vin 0 {vdd}
von on_source 0 {vdd}
ron on_source on 100
vhold vout 0 1.2

xunit on vin vout 0 ldo_pass_unit

.control
set num_threads=1
tran 10n 2u
meas tran unit_current avg i(vhold) from=1u to=2u
let unit_kohm = (@vvin[dc] - 1.2) / unit_current / 1000
echo "unit_kohm = $&unit_kohm"
.endc

.end
