LDO analog core window decisions at VOUT 1.10, 1.16, 1.24 and 1.31 V

.include ../netlist/ldo_analog.spice

.param vdd=1.8

* supply through 0.5 ohm, reference and clock as in the LDO
vvin vin_source 0 {vdd}
rvin vin_source vin 0.5
.include reference.spice
vclk clk_ideal 0 pulse(0 {vdd} 200n 2n 2n 498n 1u)
rclk clk_ideal clk 50

* VOUT steps through the four levels 3 us apart, the first step at 2.5 us,
* and each level is read at its second and third decisions. The first
* decision at each level is not read. The SR latches rest at their balance
* point (q and q_b both near 0.86 V at tt) until the first edge sets them,
* and after a step the taps have had only 0.65 us to settle before the next
* edge.
vvout vout_source 0 pwl(0 1.10 2.5u 1.10 2.55u 1.16 5.5u 1.16 5.55u 1.24 8.5u 1.24 8.55u 1.31)
rvout vout_source vout 1

* unit 0 on, the rest off
von on 0 {vdd}

xcore vin 0 vout vref clk above below far_above far_below on
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ ldo_analog

* flip-flop inputs
cabove above 0 2f
cbelow below 0 2f
cfar_above far_above 0 2f
cfar_below far_below 0 2f

* KLU cut a tt run from 44 to 33 CPU seconds with the same decisions.
.options klu

.save v(above) v(below) v(far_above) v(far_below)

.control
set num_threads=1
tran 5n 12.15u

let supply = @vvin[dc]
let high = 0.8 * supply
let low = 0.2 * supply

* Each decision is read 0.1 us before the next rising edge. A failed measure
* keeps the value set here (-10 V) and voids the run.
let failed = 0
let decisions = 0
let errors = 0
foreach at 2.1u 3.1u 5.1u 6.1u 8.1u 9.1u 11.1u 12.1u
  let above_at = -10
  let below_at = -10
  let far_above_at = -10
  let far_below_at = -10
  meas tran above_at find v(above) at=$at
  meas tran below_at find v(below) at=$at
  meas tran far_above_at find v(far_above) at=$at
  meas tran far_below_at find v(far_below) at=$at
  let unread = (above_at lt -1) | (below_at lt -1) | (far_above_at lt -1) | (far_below_at lt -1)
  if unread
    echo "error: an output was not read at $at"
    let failed = 1
  else
    let decisions = decisions + 1

    * two decisions at each of 1.10, 1.16, 1.24 and 1.31 V
    let want_far_below = decisions le 2
    let want_below = decisions le 4
    let want_above = decisions ge 5
    let want_far_above = decisions ge 7
    let right_above = (want_above & (above_at gt high)) | ((1 - want_above) & (above_at lt low))
    let right_below = (want_below & (below_at gt high)) | ((1 - want_below) & (below_at lt low))
    let right_far_above = (want_far_above & (far_above_at gt high)) | ((1 - want_far_above) & (far_above_at lt low))
    let right_far_below = (want_far_below & (far_below_at gt high)) | ((1 - want_far_below) & (far_below_at lt low))
    if (right_above & right_below & right_far_above & right_far_below) eq 0
      let errors = errors + 1
      echo "wrong decision read at $at: above $&above_at V, below $&below_at V, far_above $&far_above_at V, far_below $&far_below_at V"
    end
  end
end

if failed | decisions lt 8
  echo "error: 8 decisions were planned and $&decisions were read"
  quit 1
end

echo "window_decisions = $&decisions"
echo "window_errors = $&errors"
.endc

.end
