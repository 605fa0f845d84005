* Pass unit of the LDO array, a gate driver, pfet switch and res_high_po unit

.subckt ldo_pass_unit on vin vout vss

* gate driver
* minimum size, it switches only on a code change
xmn gate on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp gate on vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switch
* 2 um keeps it near 2.1 kohm at ss_hot, 1.71 V, under the 3 kohm budget
xsw drain gate vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* unit resistor
* One strip of 0.35 um by 78.5 um, drawn by the generator and simulated on
* its own model name. The kit's discrete 0p35 model reads the unit with its
* switch at 89 kohm at tt, the scalable one that sign-off loads at 81 kohm.
* Both keep the settled code at ss_hot under 230 and one code step at
* ff_cold inside the window with three sigma of offset. The narrow width is
* deliberate because the ss and ff poly width shifts then offset part of the
* sheet resistance spread.
xr drain vout vss sky130_fd_pr__res_high_po_0p35 l=78.5

.ends ldo_pass_unit
