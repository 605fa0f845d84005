* Light-load hold: reset with PRESET, then up to 400 cycles, ending once frozen for 40

.include ldo_fixture.spice

* PRESET 0 is half a coarse unit, the nearest PRESET to every load under
* about 10 uA. The loop overshoots on its way up from the reset, because the
* output time constant at 5 uA is tens of microseconds, and then steps down
* with waits, so it settles after 150 to 270 cycles in the model.
.param iload=5u preset=0 hold_cycles=400

* The control block takes its times from here, because ngspice 45 crashes on
* a let before the first analysis of this deck.
.csparam first_check={(floor(release*1e6+1e-3)+41.5)*1e-6}
.csparam run_end={(floor(release*1e6+1e-3)+hold_cycles+0.5)*1e-6}
.csparam logic_half={supply_level/2}

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save vsupply#branch vload_sense#branch vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 fine0 fine1 fine2 fine3 fine4 fine5 fine6 xldo.above xldo.below

* early end
* The run stops once the whole code has stood still, both comparators have
* read hold and VOUT has stayed in the band and within 4 mV for the last 40
* cycles, and otherwise runs to hold_cycles. VOUT settles with a time
* constant of about 20 us at 5 uA, so a frozen code alone can still leave it
* creeping towards a threshold. With the hold bench's 200 ns step cap one
* step after a pause crossed a clock edge, and the lower comparator then
* latched below at 1.268 V, so this bench keeps the 50 ns of the other
* benches that pause.
stop when time > $&first_check
tran 5n $&run_end 0 50n
let check = first_check
let pauses = 0
while pauses lt 400
  if time[length(time) - 1] gt run_end - 1n
    break
  end
  let frame = (time ge check - 40.5u) * (time le check - 0.1u)
  let outside = 10 * (1 - frame)
  let decided = (time ge check - 40.25u) * (time le check - 0.1u)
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
  if vecmax(vout * frame) - vecmin(vout + outside) gt 4m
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

* own current of the analog part over the last 40 cycles: VIN current less
* the load, the logic's bridges drawing none
let window_end = time[length(time) - 1]
let window_start = window_end - 40u
meas tran supply_avg avg i(vsupply) from=$&window_start to=$&window_end
meas tran load_avg avg i(vload_sense) from=$&window_start to=$&window_end
let iq = (-supply_avg - load_avg) * 1e6
echo "iq_ua = $&iq"

let end_at = 0 * time + run_end
wrdata hold_light.dat vin vout clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 fine0 fine1 fine2 fine3 fine4 fine5 fine6 xldo.above xldo.below end_at
.endc
