* LDO window comparator: PMOS preamplifier, PMOS StrongARM, NOR SR latch

.subckt ldo_comparator inp inn clk out vin vss

* bias branch
* The poly resistors take the model name of the 0.35 um generator that
* draws them, as the extracted layout does, so the bias current and the
* preamplifier loads move together and the gain and common mode hold on
* either of the kit's model sets (the discrete one reads 11 % higher).
* 2.0 Mohm in sign-off's models (w=0.35, 2 mm, drawn as 40 strips of 50 um)
* sets 0.34 uA at tt
xr_bias pbias vss vss sky130_fd_pr__res_high_po_0p35 l=2000
* long L so the mirror ratio holds over the tail's Vsd
xm_bias pbias pbias vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Drawn as one 6 um finger, which draws 1.9 times the bias current, as the
* first-cut figures assumed. Three 2 um fingers, the same
* width, draw 2.9 times and lift the preamplifier outputs by 0.25 V.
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
* 1.4 mm each, drawn as 28 strips of 50 um interleaved with the other load
xr_load_a pre_a vss vss sky130_fd_pr__res_high_po_0p35 l=1400
xr_load_b pre_b vss vss sky130_fd_pr__res_high_po_0p35 l=1400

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

* layout dummies
* Each is tied off as drawn: every terminal on the well or substrate net.
xm_dummy_in1 ptail ptail ptail ptail sky130_fd_pr__pfet_01v8 w=12.5 l=0.8 ad=1.81 as=3.63 pd=13.08 ps=26.16
xm_dummy_in2 ptail ptail ptail ptail sky130_fd_pr__pfet_01v8 w=12.5 l=0.8 ad=1.81 as=3.63 pd=13.08 ps=26.16
xm_dummy_cas1 ptail ptail ptail ptail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.73 as=1.45 pd=5.58 ps=11.16
xm_dummy_cas2 ptail ptail ptail ptail sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.73 as=1.45 pd=5.58 ps=11.16
xm_dummy_bias1 vin vin vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_dummy_bias2 vin vin vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_dummy_sp1 vin vin vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_dummy_sp2 vin vin vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_dummy_sn1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_dummy_sn2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_dummy1 vss vss vss sky130_fd_pr__res_high_po_0p35 l=50
xr_dummy2 vss vss vss sky130_fd_pr__res_high_po_0p35 l=50
xr_dummy3 vss vss vss sky130_fd_pr__res_high_po_0p35 l=50

.ends ldo_comparator
