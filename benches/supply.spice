* Supply: supply current less load current while the loop holds at 0.2 mA

.include ldo_fixture.spice
.param iload=0.2m

* PRESET at the code that holds 0.2 mA at tt, so the loop is frozen
* well before the last 40 of 60 cycles
.param preset=30

.control
set num_threads=1
set xtrtol=7
save vsupply#branch vload_sense#branch
tran 5n 62.5u 0 50n
meas tran supply_avg avg i(vsupply) from=22.2u to=62.2u
meas tran load_avg avg i(vload_sense) from=22.2u to=62.2u
let iq = (-supply_avg - load_avg) * 1e6
echo "iq_ua = $&iq"
.endc
