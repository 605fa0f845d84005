* Load change inside the specified range: settle, then a step of load_step in 100 ns

.include ldo_fixture.spice
.param iload=1m load_step=-0.8m preset=150
.param step_time=60.7u step_edge=100n

.csparam step_time={step_time}

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 xldo.above xldo.below
tran 5n 241u 0 50n
let step_at = 0 * time + step_time
wrdata load_change.dat vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 xldo.above xldo.below step_at
.endc
