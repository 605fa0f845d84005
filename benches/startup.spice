* Start-up: supply ramp with RST_N low, clock after the ramp, release, up to 300 cycles

.include ldo_fixture.spice
.param preset=16
.param supply_start=0 supply_ramp=20u clock_start=25u release=30u

* The control block takes its times from here, because ngspice 45 crashes on
* a let before the first analysis of this deck.
.csparam vdd={vdd}
.csparam run_end={release+300.5u}
.csparam first_check={release+40.5u}

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 xldo.above xldo.below

* early end
* The run pauses every 10 cycles from cycle 40 and ends once the code has held
* for 25 cycles with both comparators reading hold and VOUT in the band. The
* measure needs 20 such cycles, and a run that never settles goes on to 300.
stop when time > $&first_check
tran 5n $&run_end 0 50n
let checks = 0
while checks lt 30
  let last = length(time) - 1
  let now = time[last]
  if now gt run_end - 1n
    break
  end
  let recent = time ge now - 25u
  let outside = 10 * (1 - recent)
  let moved = 0
  foreach node code0 code1 code2 code3 code4 code5 code6 code7
    if vecmax(v($node) * recent) - vecmin(v($node) + outside) gt vdd / 2
      let moved = 1
    end
  end
  if vecmax(v(xldo.above) * recent) gt vdd / 2
    let moved = 1
  end
  if vecmax(v(xldo.below) * recent) gt vdd / 2
    let moved = 1
  end
  if vecmax(vout * recent) gt 1.25
    let moved = 1
  end
  if vecmin(vout + outside) lt 1.15
    let moved = 1
  end
  if moved = 0
    break
  end
  delete all
  let check = now + 10u
  stop when time > $&check
  resume
  let checks = checks + 1
end

wrdata startup.dat vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 xldo.above xldo.below
.endc
