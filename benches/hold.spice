* Hold: reset with PRESET, then 200 cycles at a constant load

.include ldo_fixture.spice

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 xldo.above xldo.below
tran 5n 202.5u 0 50n
wrdata hold.dat vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 xldo.above xldo.below
.endc
