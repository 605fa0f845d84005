* Hold: reset with PRESET, then 200 cycles at a constant load

.include ldo_fixture.spice

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 fine0 fine1 fine2 fine3 fine4 fine5 fine6 xldo.above xldo.below
* The hold figures come from the frozen last 40 cycles and from the clock
* edges, where the time step is short anyway. A 200 ns cap on the step, in
* place of the 50 ns that the peak-reading benches keep, took 20 % of the
* time points out of a hold run with the same code and VOUT in the five runs
* compared.
tran 5n 202.5u 0 200n
wrdata hold.dat vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 fine0 fine1 fine2 fine3 fine4 fine5 fine6 xldo.above xldo.below
.endc
