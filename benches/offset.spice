LDO comparator offset bench: trip points of both comparators on the divider

.include ../netlist/ldo_comparator.spice
.include ../netlist/ldo_divider.spice

.param vdd=1.8

* supply, reference and clock
vvin vin 0 {vdd}
.include reference.spice
vclk clk_ideal 0 pulse(0 {vdd} 200n 2n 2n 498n 1u)
rclk clk_ideal clk 100

* held VOUT through a source resistance
vset vset 0 1.2
rset vset vout 100

* divider and comparators
xdivider vout tap_upper tap_lower 0 ldo_divider
xupper tap_upper vref clk above vin 0 ldo_comparator
xlower vref tap_lower clk below vin 0 ldo_comparator

* flip-flop input loads
cabove above 0 2f
cbelow below 0 2f

* The default reltol lets the 200 kohm taps settle with errors of a few
* hundred uV, which scatters the trip points by 0.3 mV with the time step.
.options noinit reltol=1e-4
.save v(above) v(below) v(vout)

.control
set num_threads=1

* bisection setup
* The bracket is 40 mV either side of the ideal threshold at VOUT (19.5 mV
* at the tap, over six sigma of the offset limit), and eleven steps leave
* 20 uV at the tap. A comparator that never toggles leaves one outcome
* unseen, and a short run or an undecided output also voids the figure.
let vref_nominal = 0.6
let ratio_upper = 39/80
let ratio_lower = 41/80
let span = 0.04
let steps = 11
let tstop = 1.9e-6
let failed = 0
let supply = @vvin[dc]

* comparator 0 is the upper one, 1 the lower one
let which = 0
while which lt 2
  if which = 0
    let ideal = vref_nominal / ratio_upper
  else
    let ideal = vref_nominal / ratio_lower
  end
  let low = ideal - span
  let high = ideal + span
  let low_node = 0
  let high_node = 0
  let seen_high = 0
  let seen_low = 0
  let bad_level = 0
  let step = 0
  while step lt steps
    let middle = (low + high) / 2
    * two decisions, read in the reset phase after the second one, so the
    * first clears whatever state the operating point left in the latch
    alter vset dc = $&middle
    tran 20n $&tstop
    let last = length(time) - 1
    let tend = time[last]
    if which = 0
      let decision = v(above)[last]
    else
      let decision = v(below)[last]
    end
    let node = v(vout)[last]
    set tend_text = "$&tend"
    set decision_text = "$&decision"
    set node_text = "$&node"
    destroy all

    * keep the state in the const plot
    let tend = $tend_text
    let decision = $decision_text
    let node = $node_text
    if tend lt tstop - 1e-9
      let bad_level = 1
    end
    if decision gt 0.2 * supply
      if decision lt 0.8 * supply
        let bad_level = 1
      end
    end

    * above asserts over its trip point, below under it
    let asserted = decision gt 0.5 * supply
    if asserted = which
      let low = middle
      let low_node = node
      let seen_low = 1
    else
      let high = middle
      let high_node = node
      let seen_high = 1
    end
    let step = step + 1
  end

  let converged = seen_low * seen_high * (1 - bad_level)
  let trip = (low_node + high_node) / 2
  if which = 0
    if converged
      let upper_mv = (trip * ratio_upper - vref_nominal) * 1000
      echo "upper_mv = $&upper_mv"
    else
      echo "error: upper comparator bisection failed"
      let failed = 1
    end
  else
    if converged
      let lower_mv = (trip * ratio_lower - vref_nominal) * 1000
      echo "lower_mv = $&lower_mv"
    else
      echo "error: lower comparator bisection failed"
      let failed = 1
    end
  end
  let which = which + 1
end

if failed
  quit 1
end
.endc

.end
