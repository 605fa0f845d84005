LDO comparator offset bench: trip points of both comparators, each on a divider of its own

.include ../netlist/ldo_comparator.spice
.include ../netlist/ldo_divider.spice

.param vdd=1.8

* supply, reference and clock
vvin vin 0 {vdd}
.include reference.spice
vclk clk_ideal 0 pulse(0 {vdd} 200n 2n 2n 498n 1u)
rclk clk_ideal clk 100

* held VOUT of each divider through a source resistance, starting at the
* nominal thresholds
vset_upper set_upper 0 1.230769
rset_upper set_upper vout_upper 100
vset_lower set_lower 0 1.170732
rset_lower set_lower vout_lower 100

* dividers and comparators
* Each comparator sits on a divider of its own, so both searches share one
* transient and take half the time of searching one after the other. Each tap
* still carries a whole divider's mismatch, and both comparators load the one
* VREF source.
xdivider_upper vout_upper tap_upper spare_lower 0 ldo_divider
xdivider_lower vout_lower spare_upper tap_lower 0 ldo_divider
xupper tap_upper vref clk above vin 0 ldo_comparator
xlower vref tap_lower clk below vin 0 ldo_comparator

* flip-flop input loads
cabove above 0 2f
cbelow below 0 2f

* The default reltol lets the 200 kohm taps settle with errors of a few
* hundred uV, which scatters the trip points by 0.3 mV with the time step.
.options noinit reltol=1e-4
.save v(above) v(below) v(vout_upper) v(vout_lower)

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
* a run that stops early or an undecided output also voids its figure.
let vref_nominal = 0.6
let span = 0.04
let steps = 7
let supply = @vvin[dc]
let tstop = 2.3e-6 + steps * 2e-6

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
let decision = vector(2)
let node = vector(2)
let read_at = 2.3e-6
stop when time > $&read_at
tran 20n $&tstop

let step = 0
while step lt steps
  let last = length(time) - 1
  if time[last] lt read_at
    let bad_level[0] = 1
    let bad_level[1] = 1
  end
  let decision[0] = v(above)[last]
  let decision[1] = v(below)[last]
  let node[0] = v(vout_upper)[last]
  let node[1] = v(vout_lower)[last]

  * above asserts over its trip point, below under it
  let which = 0
  while which lt 2
    if (decision[which] gt 0.2 * supply) & (decision[which] lt 0.8 * supply)
      let bad_level[which] = 1
    end
    let middle = (low[which] + high[which]) / 2
    let asserted = decision[which] gt 0.5 * supply
    if asserted = 1 - which
      let high[which] = middle
      let high_node[which] = node[which]
      let seen_high[which] = 1
    else
      let low[which] = middle
      let low_node[which] = node[which]
      let seen_low[which] = 1
    end
    let which = which + 1
  end

  let step = step + 1
  if step lt steps
    let upper_next = (low[0] + high[0]) / 2
    let lower_next = (low[1] + high[1]) / 2
    alter vset_upper dc = $&upper_next
    alter vset_lower dc = $&lower_next
    let read_at = read_at + 2e-6
    delete all
    stop when time > $&read_at
    resume
  end
end

* figures of the finished searches
let failed = 0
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
