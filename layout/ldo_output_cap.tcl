# LDO output capacitor, a grid of MIM units in a VSS ring

drc off
snap internal
cellname rename (UNNAMED) ldo_output_cap

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# unit grid
# The generator joins the units of a column with two metal4 strips, the top
# plates' along the column's centre and the bottom plates' over their via3
# contacts on its right edge. Both end 0.6 um past the outer plates. The
# pitches and strip places below are those of its 30 x 30 um unit.
# The top plate's via3 field covers a fifth of its width (ccov 20), because
# Magic takes metal4 over a top plate as metal4 over the bottom plate, which
# capm shields in fact, and a full field adds 9 pF to the extraction.
set columns 10
set rows 11
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 caps w 30 l 30 nx $columns ny $rows ccov 20
select cell caps
move to 0 0
select clear

set pitch 33.06
set width [expr {$pitch * ($columns - 1) + 31.86}]
set height [expr {31.6 * $rows}]
set top_strip {14.94 15.46}
set bottom_strip {31.34 31.86}

# ring
# A metal3 VSS ring keeps 1.5 um from the plates, more than the 1.34 um that
# metal3 must keep from a MIM. VOUT runs in metal4 over its top, left and
# right sides, so a straight metal4 wire can reach it from three sides. The
# bottom side carries metal4 VSS, joined to the ring by via3.
set gap 1.5
set ring 3.0
set left [expr {-$gap - $ring}]
set right [expr {$width + $gap + $ring}]
set bottom [expr {-$gap - $ring}]
set top [expr {$height + $gap + $ring}]

rect metal3 $left $bottom $right [expr {$bottom + $ring}]
rect metal3 $left [expr {$top - $ring}] $right $top
rect metal3 $left $bottom [expr {$left + $ring}] $top
rect metal3 [expr {$right - $ring}] $bottom $right $top

rect metal4 $left [expr {$top - $ring}] $right $top
rect metal4 $left $bottom [expr {$left + $ring}] $top
rect metal4 [expr {$right - $ring}] $bottom $right $top

rect metal4 0 $bottom $width [expr {$bottom + $ring}]
rect via3 0.3 [expr {$bottom + 0.3}] [expr {$width - 0.3}] [expr {$bottom + $ring - 0.3}]

# column strips out to the straps
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$pitch * $column}]
    rect metal4 [expr {$x + [lindex $top_strip 0]}] [expr {$height - 1.0}] \
        [expr {$x + [lindex $top_strip 1]}] [expr {$top - $ring}]
    rect metal4 [expr {$x + [lindex $bottom_strip 0]}] [expr {$bottom + $ring}] \
        [expr {$x + [lindex $bottom_strip 1]}] 1.0
}

# ports
rect metal4 [expr {$width / 2 - 1.0}] [expr {$top - $ring}] [expr {$width / 2 + 1.0}] $top
label vout c metal4
port make 1
rect metal3 [expr {$width / 2 - 1.0}] $bottom [expr {$width / 2 + 1.0}] [expr {$bottom + $ring}]
label vss c metal3
port make 2

select top cell
file mkdir build/layout
gds write build/layout/ldo_output_cap.gds
quit -noprompt
