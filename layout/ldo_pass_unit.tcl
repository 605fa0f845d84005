# Pass unit of the LDO array: gate inverter, switch and one res_high_po strip

file mkdir build/layout
drc off
snap internal
cellname rename (UNNAMED) ldo_pass_unit

# painting

source layout/common/paint.tcl

# Place a generated device with its centre at x, y. A device with one gate
# contact is drawn off centre, so shift gives its diffusion's offset.
proc place {name device x y shift args} {
    set y [expr {$y - $shift}]
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
}

# floor plan

# Units abut at this pitch, which the devices' implants set (0.98 um wide,
# 0.38 um apart). The devices and the strip share one column, and the wires
# from the source and drain strips pass the gate contacts on either side.
set pitch 1.4
set column 0.7
set strip_x [expr {$column + 0.22}]

set vss_y 0.35
set nfet_y 1.2
set inverter_y 2.75
set switch_y 4.85
set tap_y 6.35
set well_bottom 1.79
set well_top 6.7

# strip centre from the bottom of its lower contact head
set head 2.08
set length 78.5
set strip_bottom 7.55
set strip_y [expr {$strip_bottom + $head + $length / 2.0}]
set vout_y [expr {$strip_y + $length / 2.0 + $head / 2.0}]

# devices

place mn sky130_fd_pr__nfet_01v8 $column $nfet_y -0.155 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
place mp sky130_fd_pr__pfet_01v8 $column $inverter_y 0.18 w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1
place sw sky130_fd_pr__pfet_01v8 $column $switch_y 0.18 w 2 l 0.15 nf 1 guard 0 topc 0 botc 1

# Neighbouring strips' rpm implants lie 0.13 um apart. Magic's GDS writer
# fills that gap in the parent cell, so the unit must be tiled in Magic.
place xr sky130_fd_pr__res_high_po_0p35 $strip_x $strip_y 0 w 0.35 l $length guard 0

# Metal1 beside a source or drain strip, clear of the gate contacts
proc beside {side y1 y2} {
    global column
    rect metal1 [expr {$column + $side * 0.305}] $y1 [expr {$column + $side * 0.49}] $y2
}

# rails and taps

rect psd 0 [expr {$vss_y - 0.085}] $pitch [expr {$vss_y + 0.085}]
rect psc 0.3 [expr {$vss_y - 0.085}] [expr {$pitch - 0.3}] [expr {$vss_y + 0.085}]
rect locali 0 [expr {$vss_y - 0.085}] $pitch [expr {$vss_y + 0.085}]
foreach x [list [expr {$column - 0.4}] [expr {$column + 0.4}]] {
    mcon $x $vss_y
}
rect metal1 0 [expr {$vss_y - 0.25}] $pitch [expr {$vss_y + 0.25}]

# The well runs past both edges so that it encloses the tap there
rect nwell -0.18 $well_bottom [expr {$pitch + 0.18}] $well_top
rect nsd 0 [expr {$tap_y - 0.085}] $pitch [expr {$tap_y + 0.085}]
rect nsc 0.3 [expr {$tap_y - 0.085}] [expr {$pitch - 0.3}] [expr {$tap_y + 0.085}]
rect locali 0 [expr {$tap_y - 0.085}] $pitch [expr {$tap_y + 0.085}]
mcon [expr {$column - 0.395}] $tap_y
via1 [expr {$column - 0.395}] $tap_y
rect metal2 0 [expr {$tap_y - 0.3}] $pitch [expr {$tap_y + 0.3}]

# inverter
beside -1 $vss_y $nfet_y
beside 1 $nfet_y $inverter_y
set link_bottom [expr {$nfet_y + 0.37}]
set link_top [expr {$inverter_y - 0.415}]
set link_y [expr {($link_bottom + $link_top) / 2.0}]
rect metal1 [expr {$column - 0.145}] $link_bottom [expr {$column + 0.145}] $link_top
rect poly [expr {$column - 0.165}] [expr {$nfet_y + 0.4}] [expr {$column + 0.165}] [expr {$inverter_y - 0.445}]
via1 $column $link_y

# switch gate from the inverter output
set pad_y [expr {$switch_y - 1.32}]
beside 1 $inverter_y [expr {$pad_y + 0.115}]
rect metal1 [expr {$column - 0.145}] [expr {$pad_y - 0.115}] [expr {$column + 0.49}] [expr {$pad_y + 0.115}]

# sources to the n-well tap
beside -1 $inverter_y $tap_y

# drain up the column into the strip's lower head
rect metal1 [expr {$strip_x - 0.115}] [expr {$switch_y + 1.0}] [expr {$strip_x + 0.115}] [expr {$strip_bottom + 1.0}]

# strip's upper head to the vout rail
via1 $strip_x $vout_y
rect metal2 0 [expr {$vout_y - 0.3}] $pitch [expr {$vout_y + 0.3}]

# ports
pin on metal2 [expr {$column - 0.16}] 0 [expr {$column + 0.16}] $link_y 1
pin vin metal2 0 [expr {$tap_y - 0.3}] $pitch [expr {$tap_y + 0.3}] 2
pin vout metal2 0 [expr {$vout_y - 0.3}] $pitch [expr {$vout_y + 0.3}] 3
pin vss metal1 0 [expr {$vss_y - 0.25}] $pitch [expr {$vss_y + 0.25}] 4

select top cell
gds write build/layout/ldo_pass_unit.gds
quit -noprompt
