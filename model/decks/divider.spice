Model divider: the four tap ratios and the string current at VOUT = 1.2 V

.include @HEADER@
.include @CELLS@

vset vout 0 1.2
xdivider vout tap_upper tap_lower tap_outer_upper tap_outer_lower 0 ldo_divider

.control
set num_threads=1
op
let upper_ratio = v(tap_upper) / v(vout)
let lower_ratio = v(tap_lower) / v(vout)
let outer_upper_ratio = v(tap_outer_upper) / v(vout)
let outer_lower_ratio = v(tap_outer_lower) / v(vout)
let divider_current = -i(vset)
print upper_ratio lower_ratio outer_upper_ratio outer_lower_ratio divider_current
.endc

.end
