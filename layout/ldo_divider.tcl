# Window divider, one row of res_high_po units in a substrate ring

load ldo_divider
box 0 0 0 0

# unit row, two dummies at each end
# The generator draws the ring as li with licons, and the via strips on its
# left and right sides give it metal1. The pitch and pad places below are those
# of its 1p41 device at l = 42.2.
set units 84
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 row w 1.41 l 42.2 nx $units \
    guard 1 viagl 100 viagr 100

set pitch 1.89
set pad_left 0.615
set pad_right 1.925
set bottom {0.595 2.7}
set top {44.79 46.895}
set ring_right [expr {2.54 + $pitch * ($units - 1)}]

proc metal {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint metal1
}

# metal1 over the pads of units first to last at one end
proc bridge {first last end} {
    global pitch pad_left pad_right
    metal [expr {$pad_left + $pitch * $first}] [lindex $end 0] \
        [expr {$pad_right + $pitch * $last}] [lindex $end 1]
}

# labelled stub from a pad out through the ring
proc stub {unit y1 y2 name} {
    global pitch pad_left
    set x [expr {$pad_left + $pitch * $unit + 0.405}]
    metal $x $y1 [expr {$x + 0.5}] $y2
    label $name c metal1
}

# series chain
# Active unit n sits at place n + 2 and meets unit n + 1 at the bottom for
# even n, at the top for odd n.
for {set n 0} {$n < 79} {incr n} {
    set place [expr {$n + 2}]
    bridge $place [expr {$place + 1}] [expr {$n % 2 ? $top : $bottom}]
}

# dummies and the vss end on the ring's metal1
metal 0 [lindex $bottom 0] [expr {$pad_right + $pitch}] [lindex $bottom 1]
metal 0 [lindex $top 0] [expr {$pad_right + 2 * $pitch}] [lindex $top 1]
foreach end [list $bottom $top] {
    metal [expr {$pad_left + $pitch * 82}] [lindex $end 0] $ring_right [lindex $end 1]
}

# ports
# The taps leave from the bottom in pairs mirrored about the centre of the
# row, so the two of a pair see the same wiring. vss and vout leave from the
# top in the same way.
set below [expr {[lindex $bottom 0] - 2.0}]
set above [expr {[lindex $top 1] + 2.0}]
stub 38.5 [lindex $bottom 1] $below tap_outer_upper
stub 40.5 [lindex $bottom 1] $below tap_upper
stub 42.5 [lindex $bottom 1] $below tap_lower
stub 44.5 [lindex $bottom 1] $below tap_outer_lower
stub 2 [lindex $top 0] $above vss
stub 81 [lindex $top 0] $above vout

file mkdir build/layout
gds write build/layout/ldo_divider.gds
quit -noprompt
