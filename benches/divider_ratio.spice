* Divider ratio: thresholds at VOUT from the four tap ratios

.include ../netlist/ldo_divider.spice

* held VOUT through a source resistance
vset vset 0 1.2
rset vset vout 100

* divider with one comparator input on each tap
xdivider vout tap_upper tap_lower tap_outer_upper tap_outer_lower 0 ldo_divider
cload_upper tap_upper 0 0.2p
cload_lower tap_lower 0 0.2p
cload_outer_upper tap_outer_upper 0 0.2p
cload_outer_lower tap_outer_lower 0 0.2p

.save v(vout) v(tap_upper) v(tap_lower) v(tap_outer_upper) v(tap_outer_lower)

.control
set num_threads=1

* The string's own capacitance, about 1 pF in all, and the tap loads settle
* with a time constant near 0.1 us, longer at ss_hot. We start from zero and
* read the end of a 10 us run, so the figure never comes from a false
* operating point.
let tstop = 10e-6
tran 10n $&tstop 0 10n uic
let last = length(time) - 1
if time[last] lt tstop - 1e-9
  echo "error: transient stopped early"
  quit 1
end

* a tap that still moves over the last 100 steps voids the run
let upper_drift = abs(v(tap_upper)[last] - v(tap_upper)[last - 100])
let lower_drift = abs(v(tap_lower)[last] - v(tap_lower)[last - 100])
let outer_upper_drift = abs(v(tap_outer_upper)[last] - v(tap_outer_upper)[last - 100])
let outer_lower_drift = abs(v(tap_outer_lower)[last] - v(tap_outer_lower)[last - 100])
let inner_moving = (upper_drift gt 1e-6) | (lower_drift gt 1e-6)
let outer_moving = (outer_upper_drift gt 1e-6) | (outer_lower_drift gt 1e-6)
if inner_moving | outer_moving
  echo "error: taps not settled"
  quit 1
end

let ratio_upper = v(tap_upper)[last] / v(vout)[last]
let ratio_lower = v(tap_lower)[last] / v(vout)[last]
let upper_threshold = 0.6 / ratio_upper
let lower_threshold = 0.6 / ratio_lower
let ratio_outer_upper = v(tap_outer_upper)[last] / v(vout)[last]
let ratio_outer_lower = v(tap_outer_lower)[last] / v(vout)[last]
let outer_upper_threshold = 0.6 / ratio_outer_upper
let outer_lower_threshold = 0.6 / ratio_outer_lower
let vout_end = v(vout)[last]
echo "vout_settled = $&vout_end"
echo "upper_threshold = $&upper_threshold"
echo "lower_threshold = $&lower_threshold"
echo "outer_upper_threshold = $&outer_upper_threshold"
echo "outer_lower_threshold = $&outer_lower_threshold"
.endc

.end
