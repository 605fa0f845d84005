LDO comparator decision time at 1 mV overdrive

.include ../netlist/ldo_comparator.spice

.param vdd=1.8

* supply, reference and clock as in the LDO
vvin vin 0 {vdd}
.include reference.spice
vclk clk_ideal 0 pulse(0 {vdd} 200n 2n 2n 498n 1u)
rclk clk_ideal clk 50

* tap_upper as the divider's Thevenin source
* 39 x 41 / 80 units of 10 kohm, and about 100 fF of the string's poly
* capacitance lumped at the tap. The tap sits 1 mV under VREF for the first
* three edges and moves in the reset phases, 1 mV over for the fourth edge
* and back under for the fifth.
vtap tap_ideal 0 pwl(0 0.599 1.7u 0.599 1.702u 0.601 2.7u 0.601 2.702u 0.599)
rtap tap_ideal tap 200k
ctap tap 0 100f

xupper tap vref clk out vin 0 ldo_comparator

* flip-flop input
cout out 0 2f

.options noinit
.save v(clk) v(out)

.control
set num_threads=1
tran 0.1n 3.6u 0 1n

let supply = @vvin[dc]
let half = supply / 2

* A failed measure keeps the value set here (-1 s, -10 V), and voids the
* run below.
let edge_rise = -1
let edge_fall = -1
let out_rise = -1
let out_fall = -1
let out_settled = -10
let out_before = -10
let out_high = -10
let out_after = -10
meas tran edge_rise when v(clk)=$&half rise=1 td=2.1u
meas tran out_rise when v(out)=$&half rise=1 td=2.1u
meas tran edge_fall when v(clk)=$&half rise=1 td=3.1u
meas tran out_fall when v(out)=$&half fall=1 td=3.1u
meas tran out_settled find v(out) at=1.19u
meas tran out_before find v(out) at=2.19u
meas tran out_high find v(out) at=3.19u
meas tran out_after find v(out) at=3.59u

let failed = 0
if edge_rise lt 0 | edge_fall lt 0 | out_rise lt 0 | out_fall lt 0
  echo "error: an edge of clk or out was not found"
  let failed = 1
end

* the latch holds low through two cycles before the rising decision, high
* through the cycle after it, and low again after the falling one
if out_settled lt -1 | out_settled gt 0.2 * supply | out_before lt -1 | out_before gt 0.2 * supply
  echo "error: out is not low before the rising decision"
  let failed = 1
end
if out_high lt 0.8 * supply | out_after lt -1 | out_after gt 0.2 * supply
  echo "error: out does not follow the input"
  let failed = 1
end

if failed
  quit 1
end

let rise_ns = (out_rise - edge_rise) * 1e9
let fall_ns = (out_fall - edge_fall) * 1e9
let decision_ns = rise_ns
if fall_ns gt rise_ns
  let decision_ns = fall_ns
end
echo "decision_rise_ns = $&rise_ns"
echo "decision_fall_ns = $&fall_ns"
echo "decision_ns = $&decision_ns"
.endc

.end
