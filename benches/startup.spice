* Start-up: supply ramp with RST_N low, clock after the ramp, release, up to 300 cycles

.include ldo_fixture.spice
.param preset=16
.param supply_start=0 supply_ramp=20u clock_start=25u release=30u

* The control block takes its times from here, because ngspice 45 crashes on
* a let before the first analysis of this deck.
.csparam first_check={(floor(release*1e6+1e-3)+21.5)*1e-6}
.csparam run_end={(floor(release*1e6+1e-3)+300.5)*1e-6}
.csparam logic_half={supply_level/2}

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 fine0 fine1 fine2 fine3 fine4 fine5 fine6 xldo.above xldo.below

* early end
* As in the step bench, from the release: the run stops once measure.py can
* read it as settled, and otherwise runs 300 cycles.
stop when time > $&first_check
tran 5n $&run_end 0 50n
let check = first_check
let pauses = 0
while pauses lt 280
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

let end_at = 0 * time + run_end
wrdata startup.dat vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 fine0 fine1 fine2 fine3 fine4 fine5 fine6 xldo.above xldo.below end_at
.endc
