* Bench fixture of the windowed LDO

* Defaults for a run by hand. The signoff command appends each corner's vdd
* and each row's iload, preset or vdd after the deck, and the last .param wins.
.param vdd=1.8 iload=0.5m preset=128
.param supply_start=1 supply_ramp=1u clock_start=1u release=2.2u
.param load_step=0 step_time=1 step_edge=100n
.param supply_step=0 supply_up=1 supply_down=2 supply_edge=1u

* VIN outside a supply step, and the level of the bench's own pins. It is the
* corner's vdd unless a deck sets it, and ngspice takes the last vdd for it.
.param supply_level={vdd}

.include ../netlist/ldo_top.spice

* The 256 pass units sit still between code changes, so device bypass halves
* the run time with the same waveforms (VOUT within 3 uV over 20 cycles).
.options bypass=1

* KLU cut a hold run from 15 to 9 CPU minutes with the same code and VOUT.
* Each option needs a line of its own, because ngspice 45 crashed on
* "bypass=1 klu" in one line.
.options klu

* With the extracted pass unit's coupling capacitors from its gate, drain and
* on nodes to VIN, KLU with the default relative pivot threshold stopped every
* hold run within 0.4 ns on a time step too small. A threshold of 0.1 runs
* them with the same code and VOUT.
.options pivrel=0.1

xldo vin 0 vout vref clk rst_n
+ preset0 preset1 preset2 preset3 preset4 preset5 preset6 preset7
+ code0 code1 code2 code3 code4 code5 code6 code7 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ ldo_top

* supply with its source resistance, and a step of supply_step that starts at
* supply_up and returns at supply_down
vsupply vin_source 0 pwl(0 {supply_level*supply_start} {supply_ramp} {supply_level}
+ {supply_up} {supply_level} {supply_up+supply_edge} {supply_level+supply_step}
+ {supply_down} {supply_level+supply_step} {supply_down+supply_edge} {supply_level})
rsupply vin_source vin 0.5

* reference
.include reference.spice

* 1 MHz clock, rising at clock_start plus whole microseconds
vclock clock_source 0 pulse(0 {supply_level} {clock_start} 2n 2n 498n 1u)
rclock clock_source clk 50

* reset and preset pins
vreset rst_n 0 pwl(0 0 {release} 0 {release+2n} {supply_level})
vpreset0 preset0 0 {supply_level*(floor(preset/1)-2*floor(preset/2))}
vpreset1 preset1 0 {supply_level*(floor(preset/2)-2*floor(preset/4))}
vpreset2 preset2 0 {supply_level*(floor(preset/4)-2*floor(preset/8))}
vpreset3 preset3 0 {supply_level*(floor(preset/8)-2*floor(preset/16))}
vpreset4 preset4 0 {supply_level*(floor(preset/16)-2*floor(preset/32))}
vpreset5 preset5 0 {supply_level*(floor(preset/32)-2*floor(preset/64))}
vpreset6 preset6 0 {supply_level*(floor(preset/64)-2*floor(preset/128))}
vpreset7 preset7 0 {supply_level*(floor(preset/128)-2*floor(preset/256))}

* load
* A current sink that collapses below about 0.15 V, so VOUT never goes below
* ground while the array is nearly off. The logistic has no corner, because
* a tanh of max(v, 0) stopped a start-up run with KLU on a too small time
* step. vload_sense reads the load current. The step's ramp comes from a PWL
* source, which puts time points at its corners. With the ramp inside the B
* source a 50 ns time step straddled its start, and VOUT read 5 mV high at the
* step.
vload_sense vout load 0
vload_ramp load_ramp 0 pwl(0 0 {step_time} 0 {step_time+step_edge} 1)
bload load 0 i=(iload+load_step*v(load_ramp))*0.5*(1+tanh((v(load)-0.1)/0.025))
