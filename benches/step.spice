* Step: settle at 0.5 mA, then a 0.5 to 0.6 mA load step with a 100 ns edge

.include ldo_fixture.spice
* PRESET 80 lies within 30 codes of the code that holds 0.5 mA at every
* corner (50 to 89), and the loop froze by 8 us at every corner of the
* sign-off run, 27 cycles before the step.
.param iload=0.5m preset=80
.param load_step=0.1m step_time=35.7u step_edge=100n

* The control block takes its times from here, because ngspice 45 crashes on
* a let before the first analysis of this deck.
.csparam step_time={step_time}
.csparam first_check={(floor(step_time*1e6+1e-3)+21.5)*1e-6}
.csparam run_end={(floor(step_time*1e6+1e-3)+80.5)*1e-6}
.csparam logic_half={supply_level/2}

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 fine0 fine1 fine2 fine3 fine4 fine5 fine6 xldo.above xldo.below

* early end
* From 21 cycles after the step the run pauses at every falling clock edge and
* stops once measure.py can read it as settled: over the last 21 rising edges
* the code has not moved, both comparators have read hold since a quarter
* cycle after the first of them, and VOUT has stayed in the band. Otherwise
* it runs 80 cycles past the step, so a recovery that misses the 60 cycles
* still reads as a miss.
stop when time > $&first_check
tran 5n $&run_end 0 50n
let check = first_check
let pauses = 0
while pauses lt 60
  if time[length(time) - 1] gt run_end - 1n
    break
  end
  let frame = (time ge check - 20.5u) * (time le check - 0.1u)
  let outside = 10 * (1 - frame)
  let decided = (time ge check - 20.25u) * (time le check - 0.1u)
  let moved = 0
  foreach node code0 code1 code2 code3 code4 code5 code6 code7 fine0 fine1 fine2 fine3 fine4 fine5 fine6
    if vecmax(v($node) * frame) - vecmin(v($node) + outside) gt logic_half
      let moved = 1
    end
  end
  if vecmax(v(xldo.above) * decided) gt logic_half
    let moved = 1
  end
  if vecmax(v(xldo.below) * decided) gt logic_half
    let moved = 1
  end
  if vecmax(vout * frame) gt 1.25
    let moved = 1
  end
  if vecmin(vout + outside) lt 1.15
    let moved = 1
  end
  if moved = 0
    break
  end
  delete all
  let check = check + 1u
  stop when time > $&check
  resume
  let pauses = pauses + 1
end

let step_at = 0 * time + step_time
let end_at = 0 * time + run_end
wrdata step.dat vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 fine0 fine1 fine2 fine3 fine4 fine5 fine6 xldo.above xldo.below step_at end_at
.endc
