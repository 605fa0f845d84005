* Supply: supply current less load current while the loop holds at 0.2 mA

.include ldo_fixture.spice
.param iload=0.2m

* PRESET a few codes above the 26 or 27 that hold 0.2 mA at tt, so the loop has
* stepped down and frozen well before the last 40 of 60 cycles
.param preset=30

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save vsupply#branch vload_sense#branch vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 fine0 fine1 fine2 fine3 fine4 fine5 fine6 xldo.above xldo.below
tran 5n 62.5u 0 50n
wrdata supply.dat vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 fine0 fine1 fine2 fine3 fine4 fine5 fine6 xldo.above xldo.below
meas tran supply_avg avg i(vsupply) from=22.2u to=62.2u
meas tran load_avg avg i(vload_sense) from=22.2u to=62.2u
let iq = (-supply_avg - load_avg) * 1e6
echo "iq_ua = $&iq"
.endc
