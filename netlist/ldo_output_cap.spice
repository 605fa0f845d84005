* LDO output capacitor, 200 pF of MIM

.subckt ldo_output_cap vout vss

* 110 units of 30 um by 30 um, the generator's largest, give 1.818 pF each
* at tt. The bottom plate (metal 3) goes to vss.
xc vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=110

.ends ldo_output_cap
