Model trip points: both comparators on the divider, in the offset bench's order of instances

.include @HEADER@
.include @CELLS@

* supply, reference and clock
vvin vin 0 {vdd}
.include @ROOT@/benches/reference.spice
vclk clk_ideal 0 pulse(0 {vdd} 200n 2n 2n 498n 1u)
rclk clk_ideal clk 100

* held VOUT through a source resistance, at the upper threshold
vset vset 0 dc 1.230769 ac 1
rset vset vout 100

* All four comparators sit on the divider as in the core, in the offset
* bench's order of instances, so that a seed gives each device the same
* mismatch draw as that bench's sample. The outer pair decides on every edge
* and loads and kicks its taps, 20 kohm from the inner ones.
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

* Every operating point of this deck needs gmin stepping, so noopiter skips
* the direct attempt that fails first. The balance points stay within 0.1 uV.
* A searched trip point can move by a bisection step or two (0.1 to 0.5 mV
* at VOUT), because the transient starts from a slightly different state.
* KLU and a 100 ns step cap in the search gave the same trip points within
* 1 nV and cut a searched sample from 9.3 to 7.8 CPU seconds at tt.
.options noinit reltol=1e-4 noopiter
.options klu
.save v(above) v(below) v(far_above) v(far_below) v(vout) v(tap_lower) v(xupper.pre_a) v(xupper.pre_b) v(xlower.pre_a) v(xlower.pre_b)

.control
set num_threads=1
option numdgt=10
let supply = @vvin[dc]

* preamplifier balance
* With the clock low the StrongARM is in reset, so an operating point and a
* low-frequency AC run at each threshold give that comparator's
* preamplifier output and its gain from VOUT. One Newton step from there
* lands within a few uV of the VOUT that balances the preamplifier, since
* its gain changes by 0.1 % over 8 mV at VOUT. The figures go to the const
* plot, where the transient search below still sees them.
op
let upper_output = v(xupper.pre_a) - v(xupper.pre_b)
let upper_node = v(vout)
ac lin 1 10 10
let upper_gain = real((v(xupper.pre_a) - v(xupper.pre_b)) / v(vout))
alter vset dc = 1.170732
op
let lower_output = v(xlower.pre_a) - v(xlower.pre_b)
let lower_node = v(vout)
let ratio = v(tap_lower) / v(vout)
ac lin 1 10 10
let lower_gain = real((v(xlower.pre_a) - v(xlower.pre_b)) / v(vout))
setplot const
if (abs(ac1.upper_gain) lt 1) | (abs(ac2.lower_gain) lt 1)
  echo "error: a preamplifier has no gain from its input"
  quit 1
end
let upper_balance = op1.upper_node - op1.upper_output / ac1.upper_gain
let lower_ratio = op2.ratio
let lower_balance_tap = (op2.lower_node - op2.lower_output / ac2.lower_gain) * lower_ratio
print upper_balance lower_balance_tap lower_ratio
@SEARCH@
.endc

.end
