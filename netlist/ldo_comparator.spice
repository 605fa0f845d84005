* LDO window comparator: PMOS preamplifier, PMOS StrongARM, NOR SR latch

.subckt ldo_comparator inp inn clk out vin vss

* bias branch
* 2 Mohm (w=0.35, 2 mm) with VIN less one Vsg across it sets 0.25 uA at tt
xr_bias pbias vss vss sky130_fd_pr__res_high_po w=0.35 l=2000
* long L so the mirror ratio holds over the tail's Vsd
xm_bias pbias pbias vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* three bias units wide, 0.75 uA of tail
xm_tail ptail pbias vin vin sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* preamplifier input pair
* The pair and its cascodes share one n-well tied to ptail. The body tie
* lowers Vsg by 40 mV, which leaves the tail 0.22 V at 1.71 V and 0 C.
* 40 um2 each for 1.3 mV pair sigma, short enough to keep Vsg near 0.8 V
xm_inp cas_a inp ptail ptail sky130_fd_pr__pfet_01v8 w=50 l=0.8 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm_inn cas_b inn ptail ptail sky130_fd_pr__pfet_01v8 w=50 l=0.8 ad=14.5 as=14.5 pd=100.58 ps=100.58

* cascodes
* Without them the StrongARM kicks the 200 kohm tap by 16 mV through the
* pair's drain overlap at every rising edge. With the gates at VSS the kick
* stays on pre_a and pre_b, and the tap moves under 4 mV.
* wide enough that the pair keeps 0.45 V of Vsd, small drain on pre_a/pre_b
xm_cas_a pre_a vss cas_a ptail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_cas_b pre_b vss cas_b ptail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* preamplifier loads
* Poly loads add no gate capacitance and match far better than MOS loads of
* the same area. Their corner tracks the bias resistor, so the gain holds at
* 6.9 to 9.1 over the corners.
* 1.4 Mohm each for a gain of 8.6 and 0.46 V common mode at tt
xr_load_a pre_a vss vss sky130_fd_pr__res_high_po w=0.35 l=1400
xr_load_b pre_b vss vss sky130_fd_pr__res_high_po w=0.35 l=1400

* clock inverter
* minimum inverter, drives the StrongARM tail and reset gates
xm_clk_p clk_b clk vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_clk_n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* StrongARM
* short tail for a fast start of evaluation
xm_sa_tail sa_tail clk_b vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um2 each, the pair's 5.9 mV sigma is divided by the preamplifier gain
xm_sa_a mid_a pre_a sa_tail vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sa_b mid_b pre_b sa_tail vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled pair, L=0.5 for matching at little speed cost
xm_sp_a dec_a dec_b mid_a vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sp_b dec_b dec_a mid_b vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sn_a dec_a dec_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sn_b dec_b dec_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* StrongARM reset
* minimum switches, half a cycle to discharge a few fF
xm_rst_a dec_a clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_rst_b dec_b clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_rst_ma mid_a clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_rst_mb mid_b clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NOR SR latch
* dec_a rises when inp is above inn and clears q_b. Both StrongARM outputs
* reset low, which is this latch's hold state.
* minimum NOR gates, series PMOS at twice the width
xm_q_p1 q_s dec_b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_q_p2 q q_b q_s vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_q_n1 q dec_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_q_n2 q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_qb_p1 q_b_s dec_a vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_qb_p2 q_b q q_b_s vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_qb_n1 q_b dec_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_qb_n2 q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter
* minimum inverter, drives one flip-flop input and the route to the logic
xm_out_p out q_b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_out_n out q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire loads, removed once the cell is drawn
c_wire_pre_a pre_a vss 2f
c_wire_pre_b pre_b vss 2f
c_wire_dec_a dec_a vss 2f
c_wire_dec_b dec_b vss 2f
c_wire_clk_b clk_b vss 2f

.ends ldo_comparator
