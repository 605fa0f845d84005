# Analog core of the LDO: the drawn blocks placed and joined by straight wires

file mkdir build/layout
drc off
snap internal

# The blocks are written back exactly as they were read, so the rpm fill that
# Magic drew between the pass units reaches the core's GDS unchanged.
gds readonly true
foreach block {ldo_comparator ldo_divider ldo_pass_array ldo_output_cap} {
    gds read build/layout/$block.gds
}
load ldo_analog

# painting

source layout/common/paint.tcl

# Via3 cuts in a column of the given height, narrow enough for the blocks'
# 0.3 um metal3 spines. Metal3 must overlap the cuts by 0.03 um in one
# direction, here along the column.
proc via3 {x y {height 0.32}} {
    set half [expr {$height / 2.0}]
    rect via3 [expr {$x - 0.16}] [expr {$y - $half}] [expr {$x + 0.16}] [expr {$y + $half}]
    rect metal3 [expr {$x - 0.16}] [expr {$y - $half - 0.03}] [expr {$x + 0.16}] [expr {$y + $half + 0.03}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - $half - 0.005}] [expr {$x + 0.165}] [expr {$y + $half + 0.005}]
}

# Via3 field under a metal3 and metal4 overlap, 0.2 um inside it
proc via3_field {x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

proc vertical {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc horizontal {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc place {cell name orientation x y} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
}

# floorplan

# Bottom to top: the pass array with its on pins along the bottom edge, the
# output cap, the divider upside down with its taps at the top, and the four
# comparators upside down in one row with their inputs facing the taps. The
# upper comparators are on the left and the lower ones are their mirror
# images on the right, so the tap routes mirror each other about the core's
# centre. The outer pair sit beyond the inner pair, past the array's edges.
set array_width 358.4
set array_top 91.67
set centre [expr {$array_width / 2.0}]

# output cap, bbox -4.5 to 333.9 by -4.5 to 352.1 in its own um
set cap_x [expr {$centre - 164.7}]
set cap_y [expr {$array_top + 2.0 + 4.5}]
set cap_left [expr {$cap_x - 4.5}]
set cap_right [expr {$cap_x + 333.9}]
set cap_bottom [expr {$cap_y - 4.5}]
set cap_top [expr {$cap_y + 352.1}]
set cap_strap 3.0

# divider, taps mirrored about x = 79.705 in its own um
set divider_x [expr {$centre - 79.705}]
set divider_y [expr {$cap_top + 5.0 + 48.895}]
set divider_top [expr {$divider_y + 1.405}]

# comparators, bbox 0.22 to 138.985 by -4.885 to 60.785 in their own um
set gap 6.0
set upper_x [expr {$centre - $gap / 2.0 - 138.985}]
set lower_x [expr {$centre + $gap / 2.0 + 138.985}]
set outer_upper_x [expr {$upper_x + 0.22 - $gap - 138.985}]
set outer_lower_x [expr {$lower_x - 0.22 + $gap + 138.985}]
set comparator_y [expr {$divider_top + 8.93 + 60.785}]
set core_top [expr {$comparator_y + 4.885}]
set core_left [expr {$outer_upper_x + 0.22}]
set core_right [expr {$outer_lower_x - 0.22}]

place ldo_pass_array array 0 0 0
place ldo_output_cap cap 0 $cap_x $cap_y
place ldo_divider divider v $divider_x $divider_y
place ldo_comparator upper v $upper_x $comparator_y
place ldo_comparator lower 180 $lower_x $comparator_y
place ldo_comparator outer_upper v $outer_upper_x $comparator_y
place ldo_comparator outer_lower 180 $outer_lower_x $comparator_y

# Points of a comparator's own um in the core. All are upside down, and the
# lower ones are also mirrored left to right.
proc comparator_at {name x y} {
    global comparator_y
    set origin [set ::${name}_x]
    if {$name in {upper outer_upper}} {
        return [list [expr {$origin + $x}] [expr {$comparator_y - $y}]]
    }
    return [list [expr {$origin - $x}] [expr {$comparator_y - $y}]]
}

proc comparator_points {x y} {
    lmap name {outer_upper upper lower outer_lower} {comparator_at $name $x $y}
}

proc divider_at {x y} {
    global divider_x divider_y
    return [list [expr {$divider_x + $x}] [expr {$divider_y - $y}]]
}

# supply spines

# VSS rises on the left from the array's VSS strap and VIN on the right from
# its VIN strap, both outside the outer comparators. Both carry only the
# comparators' and the gate drivers' currents. The 1 mA of VIN enters at its
# pin on the array's strap.
set spine 2.0
set vss_x [expr {$core_left - 0.5 - $spine / 2.0}]
set vin_x [expr {$core_right + 0.5 + $spine / 2.0}]

# Comparator straps in metal4, at heights in the comparators' own um that
# cross no track of the preamplifier outputs or the StrongARM's decision
# nodes on one side only
set vss_strap_y [expr {$comparator_y - 28.0}]
set vin_strap_y [expr {$comparator_y - 14.2}]

vertical metal3 $vss_x 0 [expr {$vss_strap_y + 0.5}] $spine
rect metal3 $vss_x 0 0.2 1.2
vertical metal3 $vin_x 3.85 [expr {$vin_strap_y + 0.75}] $spine
rect metal3 [expr {$array_width - 0.2}] 3.85 $vin_x 8.85

# output cap

# The cap's side straps run on down to the array's VOUT strap. They carry
# only the cap's own current, since the load leaves at the vout pin on the
# array's strap, and the divider senses VOUT on the cap's top strap.
foreach x [list $cap_left [expr {$cap_right - $cap_strap}]] {
    rect metal4 $x 86.67 [expr {$x + $cap_strap}] [expr {$cap_bottom + 0.5}]
    via3_field $x 86.67 [expr {$x + $cap_strap}] 91.67
}

# ring to the VSS spine at its bottom and top corners
foreach y [list $cap_bottom [expr {$cap_top - $cap_strap}]] {
    rect metal3 $vss_x $y [expr {$cap_left + 1.0}] [expr {$y + $cap_strap}]
}

# divider

# VSS drops onto the cap's ring, VOUT rises from the cap's top strap
set drop_y [expr {$cap_top + 2.5}]
lassign [divider_at 5.05 48.895] x stub_end
vertical metal1 $x [expr {$drop_y - 0.16}] [expr {$stub_end + 0.3}] 0.5
via1 $x $drop_y
via2 $x $drop_y
vertical metal3 $x [expr {$cap_top - 1.0}] [expr {$drop_y + 0.165}] 0.5

lassign [divider_at 154.36 48.895] x stub_end
vertical metal1 $x [expr {$drop_y - 0.16}] [expr {$stub_end + 0.3}] 0.5
via1 $x $drop_y
via2 $x $drop_y
via3 $x $drop_y
# metal3 pad of the minimum area between the stacked vias
rect metal3 [expr {$x - 0.25}] [expr {$drop_y - 0.3}] [expr {$x + 0.25}] [expr {$drop_y + 0.3}]
vertical metal4 $x [expr {$cap_top - 1.0}] [expr {$drop_y + 0.165}] 0.5

# input channel

# Metal2 tracks between the divider and the comparators, from the bottom: a
# VSS shield, the outer taps on one track, a VSS shield, the inner taps on
# one track, a VSS shield, VREF. The taps leave the divider on metal1 and
# reach the comparators on metal3, as VREF does. The divider's outer taps
# lie two units outside its inner ones.
set track [dict create shield_low 1.43 outer_taps 2.43 shield_middle 3.43 \
    taps 4.43 shield_high 5.43 vref 6.43]
dict for {name offset} $track {
    dict set track $name [expr {$divider_top + $offset}]
}
set vref_y [dict get $track vref]

# inputs, tap on inp for the upper ones and on inn for the lower ones
foreach name {upper outer_upper} {
    lassign [comparator_at $name 91.8 60.065] ${name}_tap ${name}_tap_end
    lassign [comparator_at $name 92.5 60.765] ${name}_vref ${name}_vref_end
}
foreach name {lower outer_lower} {
    lassign [comparator_at $name 92.5 60.765] ${name}_tap ${name}_tap_end
    lassign [comparator_at $name 91.8 60.065] ${name}_vref ${name}_vref_end
}

foreach {tap offset level} {upper -1.89 taps lower 1.89 taps
        outer_upper -5.67 outer_taps outer_lower 5.67 outer_taps} {
    set x [expr {$centre + $offset}]
    set y [dict get $track $level]
    vertical metal1 $x [expr {$divider_top - 0.3}] [expr {$y + 0.16}] 0.5
    via1 $x $y
    set end [set ${tap}_tap]
    horizontal metal2 $y $x $end 0.4
    via2 $end $y
    vertical metal3 $end [expr {$y - 0.165}] [expr {[set ${tap}_tap_end] + 0.3}] 0.33
}

horizontal metal2 $vref_y $outer_upper_vref $outer_lower_vref 0.4
foreach name {outer_upper upper lower outer_lower} {
    set x [set ${name}_vref]
    via2 $x $vref_y
    vertical metal3 $x [expr {$vref_y - 0.165}] [expr {[set ${name}_vref_end] + 0.3}] 0.33
}

set shield_left [expr {$outer_upper_tap - 0.7}]
set shield_right [expr {$outer_lower_vref + 0.7}]
foreach name {shield_low shield_middle shield_high} {
    horizontal metal2 [dict get $track $name] $shield_left $shield_right 0.4
}

# VREF comes down the middle between two VSS shields, which also hold the
# channel's shields to the comparators' VSS strap.
vertical metal3 $centre [expr {$vref_y - 0.165}] $core_top 0.33
via2 $centre $vref_y
foreach x [list [expr {$centre - 1.4}] [expr {$centre + 1.4}]] {
    vertical metal3 $x [expr {[dict get $track shield_low] - 0.165}] $core_top 0.33
    foreach name {shield_low shield_middle shield_high} {
        via2 $x [dict get $track $name]
    }
    via3 $x $vss_strap_y
}

# comparator supplies

horizontal metal4 $vss_strap_y $vss_x [expr {[lindex [comparator_at outer_lower 84.8 0] 0] + 0.5}] 1.0
via3_field [expr {$vss_x - $spine / 2.0}] [expr {$vss_strap_y - 0.5}] \
    [expr {$vss_x + $spine / 2.0}] [expr {$vss_strap_y + 0.5}]
foreach point [comparator_points 84.8 28.0] {
    via3 {*}$point 0.72
}

horizontal metal4 $vin_strap_y [expr {[lindex [comparator_at outer_upper 89.0 0] 0] - 0.25}] $vin_x 0.5
via3_field [expr {$vin_x - $spine / 2.0}] [expr {$vin_strap_y - 0.75}] \
    [expr {$vin_x + $spine / 2.0}] [expr {$vin_strap_y + 0.75}]
foreach point [comparator_points 89.0 14.2] {
    via3 {*}$point
}

# clock and outputs

# The clock joins the four clk spines in metal4 below the outputs' reach and
# leaves at the top on the upper comparator's spine. Each output leaves on
# metal4 from the bottom of its own spine.
lassign [comparator_at upper 128.62 34.8] upper_clk clk_y
set clk_left [lindex [comparator_at outer_upper 128.62 0] 0]
set clk_right [lindex [comparator_at outer_lower 128.62 0] 0]
horizontal metal4 $clk_y [expr {$clk_left - 0.165}] [expr {$clk_right + 0.165}] 0.5
foreach point [comparator_points 128.62 34.8] {
    via3 {*}$point
}
vertical metal3 $upper_clk [lindex [comparator_at upper 0 1.7] 1] $core_top 0.33

foreach point [comparator_points 129.32 11.6] {
    lassign $point x y
    via3 $x $y
    vertical metal4 $x [expr {$y - 0.165}] $core_top 0.4
}

# pins

set edge [expr {$core_top - 0.5}]
pin vin metal3 [expr {$centre - 1.0}] 3.85 [expr {$centre + 1.0}] 8.85 1
pin vss metal3 [expr {$centre - 1.0}] 0 [expr {$centre + 1.0}] 1.2 2
pin vout metal3 [expr {$centre - 1.0}] 86.67 [expr {$centre + 1.0}] 91.67 3
pin vref metal3 [expr {$centre - 0.165}] $edge [expr {$centre + 0.165}] $core_top 4
pin clk metal3 [expr {$upper_clk - 0.165}] $edge [expr {$upper_clk + 0.165}] $core_top 5
set index 6
foreach {name output} {upper above lower below outer_upper far_above outer_lower far_below} {
    set x [lindex [comparator_at $name 129.32 0] 0]
    pin $output metal4 [expr {$x - 0.2}] $edge [expr {$x + 0.2}] $core_top $index
    incr index
}

# thermometer lines where the array's stubs meet the bottom edge
for {set unit 0} {$unit < 256} {incr unit} {
    set x [expr {0.7 + 1.4 * $unit}]
    pin on$unit metal2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] 0.3 [expr {$unit + $index}]
}

select top cell
gds write build/layout/ldo_analog.gds
lef write build/layout/ldo_analog.lef
quit -noprompt
