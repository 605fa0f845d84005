* Supply step: hold at 0.5 mA, then VIN from 1.71 to 1.89 V in 1 us and back 40 cycles later

.include ldo_fixture.spice

* VIN spans the supply range whatever the corner's vdd, and the pins follow
* its lower level. PRESET 96 is one code above 95, the highest CODE at which
* VOUT rests inside the window at 0.5 mA and 1.71 V on ss_hot in the model,
* so the loop steps down in small steps onto the upper threshold, where a
* step up ends highest. Another corner needs its own PRESET. The loop
* freezes within 10 cycles of the release and VIN steps up 20 cycles after
* it.
.param iload=0.5m preset=96
.param supply_level=1.71 supply_step=0.18 supply_up=22.2u supply_down=62.2u supply_edge=1u

* The control block takes its times from here, because ngspice 45 crashes on
* a let before the first analysis of this deck.
.csparam supply_up={supply_up}
.csparam supply_down={supply_down}
.csparam first_check={(floor(supply_down*1e6+1e-3)+21.5)*1e-6}
.csparam run_end={(floor(supply_down*1e6+1e-3)+40.5)*1e-6}
.csparam logic_half={supply_level/2}

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 fine0 fine1 fine2 fine3 fine4 fine5 fine6 xldo.above xldo.below

* early end
* As in the step bench, but after VIN steps back down: the run stops once
* measure.py can read it as settled, and otherwise runs 40 cycles past the
* return. The step up always has its 40 cycles, so either edge that misses
* still reads as a miss.
stop when time > $&first_check
tran 5n $&run_end 0 50n
let check = first_check
let pauses = 0
while pauses lt 20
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

let up_at = 0 * time + supply_up
let down_at = 0 * time + supply_down
let end_at = 0 * time + run_end
wrdata supply_step.dat vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 fine0 fine1 fine2 fine3 fine4 fine5 fine6 xldo.above xldo.below up_at down_at end_at
.endc
