LDO analog core window decisions at VOUT 1.16 V and 1.24 V

.include ../netlist/ldo_analog.spice

.param vdd=1.8

* supply through 0.5 ohm, reference and clock as in the LDO
vvin vin_source 0 {vdd}
rvin vin_source vin 0.5
.include reference.spice
vclk clk_ideal 0 pulse(0 {vdd} 200n 2n 2n 498n 1u)
rclk clk_ideal clk 50

* VOUT held at 1.16 V through the decisions at 0.2 to 3.2 us and at 1.24 V
* from 4.2 us. The first decision at each level is not read. The SR latches
* rest at their balance point (q and q_b both near 0.86 V at tt) until the
* first edge sets them, and the taps have had only 0.65 us to settle before
* the edge at 4.2 us.
vvout vout_source 0 pwl(0 1.16 3.5u 1.16 3.55u 1.24)
rvout vout_source vout 1

* unit 0 on, the rest off
von on 0 {vdd}

xcore vin 0 vout vref clk above below on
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

* KLU cut a tt run from 44 to 33 CPU seconds with the same decisions.
.options klu

.save v(above) v(below)

.control
set num_threads=1
tran 5n 8.15u

let supply = @vvin[dc]
let high = 0.8 * supply
let low = 0.2 * supply

* Each decision is read 0.1 us before the next rising edge. A failed measure
* keeps the value set here (-10 V) and voids the run.
let failed = 0
let decisions = 0
let errors = 0
foreach at 2.1u 3.1u 4.1u 6.1u 7.1u 8.1u
  let above_at = -10
  let below_at = -10
  meas tran above_at find v(above) at=$at
  meas tran below_at find v(below) at=$at
  if above_at lt -1 | below_at lt -1
    echo "error: above or below not read at $at"
    let failed = 1
  else
    let decisions = decisions + 1
    * below alone at 1.16 V up to 4.1 us, above alone at 1.24 V after
    let wanted_below = decisions le 3
    let asserted_above = above_at gt high
    let asserted_below = below_at gt high
    let clear_above = above_at lt low
    let clear_below = below_at lt low
    if wanted_below
      let right = asserted_below & clear_above
    else
      let right = asserted_above & clear_below
    end
    if right eq 0
      let errors = errors + 1
      echo "wrong decision read at $at: above $&above_at V, below $&below_at V"
    end
  end
end

if failed | decisions lt 6
  echo "error: 6 decisions were planned and $&decisions were read"
  quit 1
end

echo "window_decisions = $&decisions"
echo "window_errors = $&errors"
.endc

.end
