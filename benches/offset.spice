LDO comparator offset bench: trip points of the inner comparators, all four on one divider

.include ../netlist/ldo_comparator.spice
.include ../netlist/ldo_divider.spice

.param vdd=1.8

* supply, reference and clock
vvin vin 0 {vdd}
.include reference.spice
vclk clk_ideal 0 pulse(0 {vdd} 200n 2n 2n 498n 1u)
rclk clk_ideal clk 100

* held VOUT through a source resistance, starting at the upper threshold
vset set 0 1.230769
rset set vout 100

* divider and comparators, wired as in the analog core
* The outer pair sit on taps two units from the inner ones and are clocked and
* loaded like them, so their input current and kick reach the inner taps as
* they do on the chip. With one divider the two inner searches take turns, the
* upper one first.
xdivider vout tap_upper tap_lower tap_outer_upper tap_outer_lower 0 ldo_divider
xupper tap_upper vref clk above vin 0 ldo_comparator
xlower vref tap_lower clk below vin 0 ldo_comparator
xouter_upper tap_outer_upper vref clk far_above vin 0 ldo_comparator
xouter_lower vref tap_outer_lower clk far_below vin 0 ldo_comparator

* flip-flop input loads
cabove above 0 2f
cbelow below 0 2f
cfar_above far_above 0 2f
cfar_below far_below 0 2f

* The default reltol lets the 200 kohm taps settle with errors of a few
* hundred uV, which scatters the trip points by 0.3 mV with the time step.
* KLU and a 100 ns step cap cut a tt run from 24 to 15 CPU seconds with the
* same trip points.
.options noinit reltol=1e-4 klu
.save v(above) v(below) v(far_above) v(far_below) v(vout)

.control
set num_threads=1

* bisection setup
* The decision at 0.2 us clears whatever the operating point left in the
* latch. Each trial value is then held for two decisions and the second is
* read 0.1 us after its rising edge, because a decision read right after a
* different input carries up to 0.3 mV of the one before it. VOUT moves to
* the next value 0.9 us (six preamplifier time constants) ahead of the next
* decision. The bracket is 40 mV either side of the ideal threshold at VOUT
* (19.5 mV at the tap, over six sigma of the offset limit). Seven steps leave
* a 0.3 mV bracket at the tap, whose 0.09 mV rms adds well under 1 % to a
* 2 mV sigma. A comparator that never toggles leaves one outcome unseen, and
* a run that stops early or an undecided output also voids its figure. The
* brackets stay 14 mV at the tap inside the outer thresholds, so an outer
* comparator that asserts or is undecided at a read voids both figures.
let vref_nominal = 0.6
let span = 0.04
let steps = 7
let supply = @vvin[dc]
let tstop = 2.3e-6 + 2 * steps * 2e-6

* index 0 is the upper comparator, 1 the lower one
let ratios = vector(2)
let ratios[0] = 39/80
let ratios[1] = 41/80
let low = vector(2)
let high = vector(2)
let low[0] = vref_nominal / ratios[0] - span
let high[0] = vref_nominal / ratios[0] + span
let low[1] = vref_nominal / ratios[1] - span
let high[1] = vref_nominal / ratios[1] + span
let low_node = vector(2) * 0
let high_node = vector(2) * 0
let seen_low = vector(2) * 0
let seen_high = vector(2) * 0
let bad_level = vector(2) * 0
let outer_wrong = 0
let read_at = 2.3e-6
stop when time > $&read_at
tran 20n $&tstop 0 100n

let step = 0
while step lt 2 * steps
  let which = step ge steps
  let last = length(time) - 1
  if time[last] lt read_at
    let bad_level[which] = 1
  end
  if which
    let decision = v(below)[last]
  else
    let decision = v(above)[last]
  end
  let node = v(vout)[last]
  if (v(far_above)[last] gt 0.2 * supply) | (v(far_below)[last] gt 0.2 * supply)
    let outer_wrong = 1
  end

  * above asserts over its trip point, below under it
  if (decision gt 0.2 * supply) & (decision lt 0.8 * supply)
    let bad_level[which] = 1
  end
  let middle = (low[which] + high[which]) / 2
  let asserted = decision gt 0.5 * supply
  if asserted = 1 - which
    let high[which] = middle
    let high_node[which] = node
    let seen_high[which] = 1
  else
    let low[which] = middle
    let low_node[which] = node
    let seen_low[which] = 1
  end

  let step = step + 1
  if step lt 2 * steps
    let which = step ge steps
    let next = (low[which] + high[which]) / 2
    alter vset dc = $&next
    let read_at = read_at + 2e-6
    delete all
    stop when time > $&read_at
    resume
  end
end

* figures of the finished searches
let failed = 0
if outer_wrong
  echo "error: an outer comparator asserted or was undecided inside the window"
  let bad_level[0] = 1
  let bad_level[1] = 1
end
let converged = seen_low * seen_high * (1 - bad_level)
let trip = (low_node + high_node) / 2
let offset_mv = (trip * ratios - vref_nominal) * 1000
let upper_mv = offset_mv[0]
let lower_mv = offset_mv[1]
if converged[0]
  echo "upper_mv = $&upper_mv"
else
  echo "error: upper comparator bisection failed"
  let failed = 1
end
if converged[1]
  echo "lower_mv = $&lower_mv"
else
  echo "error: lower comparator bisection failed"
  let failed = 1
end

if failed
  quit 1
end
.endc

.end
