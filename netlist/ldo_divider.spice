* Window divider of the LDO, 80 res_high_po units from VOUT

.subckt ldo_divider vout tap_upper tap_lower tap_outer_upper tap_outer_lower vss

* Every unit is 1.41 um by 42.2 um, one of the widths that Magic's generators
* draw, and 10.0 kohm at tt, so the string draws 1.5 uA at 1.2 V. The combined
* models that signoff simulates give a unit 0.28 % sigma, about 0.4 mV at VOUT
* on either threshold. The kit's plain ngspice library has a larger Pelgrom
* coefficient and gives 0.45 %, or 0.6 mV. Units stay separate instances so
* each one takes its own mismatch draw.

* lower string, 39 units from vss to tap_upper, with tap_outer_upper after 37
xlow1 vss low1 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow2 low1 low2 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow3 low2 low3 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow4 low3 low4 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow5 low4 low5 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow6 low5 low6 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow7 low6 low7 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow8 low7 low8 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow9 low8 low9 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow10 low9 low10 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow11 low10 low11 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow12 low11 low12 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow13 low12 low13 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow14 low13 low14 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow15 low14 low15 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow16 low15 low16 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow17 low16 low17 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow18 low17 low18 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow19 low18 low19 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow20 low19 low20 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow21 low20 low21 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow22 low21 low22 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow23 low22 low23 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow24 low23 low24 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow25 low24 low25 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow26 low25 low26 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow27 low26 low27 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow28 low27 low28 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow29 low28 low29 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow30 low29 low30 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow31 low30 low31 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow32 low31 low32 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow33 low32 low33 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow34 low33 low34 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow35 low34 low35 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow36 low35 low36 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow37 low36 tap_outer_upper vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow38 tap_outer_upper low38 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xlow39 low38 tap_upper vss sky130_fd_pr__res_high_po_1p41 l=42.2

* between the taps, 2 units
xmid1 tap_upper mid vss sky130_fd_pr__res_high_po_1p41 l=42.2
xmid2 mid tap_lower vss sky130_fd_pr__res_high_po_1p41 l=42.2

* upper string, 39 units from tap_lower to vout, with tap_outer_lower after 2
xhigh1 tap_lower high1 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh2 high1 tap_outer_lower vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh3 tap_outer_lower high3 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh4 high3 high4 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh5 high4 high5 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh6 high5 high6 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh7 high6 high7 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh8 high7 high8 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh9 high8 high9 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh10 high9 high10 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh11 high10 high11 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh12 high11 high12 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh13 high12 high13 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh14 high13 high14 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh15 high14 high15 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh16 high15 high16 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh17 high16 high17 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh18 high17 high18 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh19 high18 high19 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh20 high19 high20 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh21 high20 high21 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh22 high21 high22 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh23 high22 high23 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh24 high23 high24 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh25 high24 high25 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh26 high25 high26 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh27 high26 high27 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh28 high27 high28 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh29 high28 high29 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh30 high29 high30 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh31 high30 high31 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh32 high31 high32 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh33 high32 high33 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh34 high33 high34 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh35 high34 high35 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh36 high35 high36 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh37 high36 high37 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh38 high37 high38 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xhigh39 high38 vout vss sky130_fd_pr__res_high_po_1p41 l=42.2

* dummies, two at each end of the row, tied to vss
xdummy1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=42.2
xdummy2 vss vss vss sky130_fd_pr__res_high_po_1p41 l=42.2
xdummy3 vss vss vss sky130_fd_pr__res_high_po_1p41 l=42.2
xdummy4 vss vss vss sky130_fd_pr__res_high_po_1p41 l=42.2

.ends ldo_divider
