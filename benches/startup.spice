* Start-up: supply ramp with RST_N low, clock after the ramp, release, 300 cycles

.include ldo_fixture.spice
.param preset=16
.param supply_start=0 supply_ramp=20u clock_start=25u release=30u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 xldo.above xldo.below
tran 5n 330.5u 0 50n
wrdata startup.dat vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 xldo.above xldo.below
.endc
