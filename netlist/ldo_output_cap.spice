* LDO output capacitor, 200 pF of MIM

.subckt ldo_output_cap vout vss

* 110 units of 30 x 30 um, the generator's largest, give 1.818 pF each at tt
* (200.0 pF in all). They are drawn as 10 columns of 11, with the bottom
* plates (metal3) on vss.
xc vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=110

.ends ldo_output_cap
