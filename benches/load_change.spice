* Load change inside the specified range: settle, then a step of load_step in 100 ns

.include ldo_fixture.spice
* Each run gives its own PRESET, the one nearest the code that holds the
* starting load in the model. The defaults are the release at ss_hot. The
* loop freezes within 20 cycles of the release and the load changes 30
* cycles after it; from a light load it changes later, at step_time.
.param iload=1m load_step=-0.8m preset=179
.param step_time=32.7u step_edge=100n cycles_after=80

* The control block takes its times from here, because ngspice 45 crashes on
* a let before the first analysis of this deck.
.csparam step_time={step_time}
.csparam first_check={(floor((step_time+step_edge)*1e6+1e-3)+21.5)*1e-6}
.csparam run_end={(floor(step_time*1e6+1e-3)+cycles_after+0.5)*1e-6}
.csparam logic_half={supply_level/2}

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 fine0 fine1 fine2 fine3 fine4 fine5 fine6 xldo.above xldo.below

* early end
* As in the step bench: the run stops once measure.py can read it as settled
* after the change, and otherwise runs cycles_after cycles past it, so a
* recovery that misses its row still reads as a miss. The checks start 21
* cycles after the change has ended, because a slow ramp can leave the code
* frozen for that long while the load is still moving.
stop when time > $&first_check
tran 5n $&run_end 0 50n
let check = first_check
let pauses = 0
while pauses lt 200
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
wrdata load_change.dat vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 fine0 fine1 fine2 fine3 fine4 fine5 fine6 xldo.above xldo.below step_at end_at
.endc
