* Supply: supply current less load current while the loop holds at 0.2 mA

.include ldo_fixture.spice
.param iload=0.2m

.control
set num_threads=1
save vsupply#branch vload_sense#branch
tran 5n 202.5u 0 50n

* last 40 of 200 cycles after the release at 2.2 us
meas tran supply_avg avg i(vsupply) from=162.2u to=202.2u
meas tran load_avg avg i(vload_sense) from=162.2u to=202.2u
let iq = (-supply_avg - load_avg) * 1e6
echo "iq_ua = $&iq"
.endc
