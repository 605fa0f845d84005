# Pass array: 256 pass units in one row, VIN, VOUT and VSS on metal3 straps

file mkdir build/layout
drc off
snap internal
gds read build/layout/ldo_pass_unit.gds
load ldo_pass_array

source layout/common/paint.tcl

# Pitch, on-line stub and rail heights of layout/ldo_pass_unit.tcl
set units 256
set pitch 1.4
set stub 0.7
set vss_y 0.35
set vin_y 6.35
set vout_y 89.17
set length [expr {$units * $pitch}]

# units in order from the left, each with its thermometer line at the bottom
for {set unit 0} {$unit < $units} {incr unit} {
    set x [expr {$unit * $pitch}]
    box 0 0 0 0
    getcell ldo_pass_unit child 0 0 parent [grid $x]um 0
    identify unit$unit
    set line [expr {$x + $stub}]
    pin on$unit metal2 [expr {$line - 0.16}] 0 [expr {$line + 0.16}] 0.3 [expr {$unit + 1}]
}

# straps
# VIN and VOUT are 5 um of metal3 each (0.047 ohm/sq), 3.4 ohm end to end.
# Fed from one end, each drops 1.7 mV to the far unit at 1 mA spread evenly
# along it. VSS carries only the gate drivers' current.
set strap 5.0
pin vin metal3 0 [expr {$vin_y - $strap / 2}] $length [expr {$vin_y + $strap / 2}] [expr {$units + 1}]
pin vout metal3 0 [expr {$vout_y - $strap / 2}] $length [expr {$vout_y + $strap / 2}] [expr {$units + 2}]
pin vss metal3 0 0 $length 1.2 [expr {$units + 3}]

# A via2 onto each unit's VIN and VOUT rails. The VSS rail is metal1 and the
# on-line stubs cross it, so its via stacks sit on the unit boundaries.
for {set unit 0} {$unit < $units} {incr unit} {
    set x [expr {$unit * $pitch + 1.1}]
    via2 $x $vin_y
    via2 $x $vout_y
}
for {set edge 0} {$edge <= $units} {incr edge} {
    set x [expr {$edge * $pitch}]
    via1 $x $vss_y
    via2 $x $vss_y
}

select top cell
gds write build/layout/ldo_pass_array.gds
quit -noprompt
