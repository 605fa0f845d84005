# Window comparator of the LDO, drawn from the sky130 device generators

file mkdir build/layout
drc off
snap internal
cellname rename (UNNAMED) ldo_comparator

# painting

source layout/common/paint.tcl

# Tap ring on its centre line, 0.17 um wide, in local interconnect only so that
# metal1 risers can cross it anywhere.
proc ring {x1 y1 x2 y2 diffusion contact} {
    foreach y [list $y1 $y2] {
        rect locali [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
        rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
        rect $diffusion [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
    }
    foreach x [list $x1 $x2] {
        rect locali [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y2 + 0.085}]
        rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
        rect $diffusion [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y2 + 0.085}]
    }
}

# placement

set made [dict create]

# Place a generated device with its origin at x, y. Equal parameters share one
# generated cell.
proc place {name device x y args} {
    global made
    set key "$device $args"
    if {![dict exists $made $key]} {
        box 0 0 0 0
        magic::gencell sky130::$device $name {*}$args
        dict set made $key [instance list celldef $name]
        select cell $name
        delete
    }
    getcell [dict get $made $key] child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
}

# buses

set track [dict create]
set hooks [dict create]

# Horizontal metal2 tracks at a 0.7 um pitch, from y upwards
proc channel {name y nets} {
    global track
    foreach net $nets {
        dict set track "$name $net" $y
        set y [expr {$y + 0.7}]
    }
}

# Metal1 riser from x, y to the net's track, with a via onto it
proc hook {channel net x y} {
    global track hooks
    set level [dict get $track "$channel $net"]
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $level
    via1 $x $level
    dict lappend hooks "$channel $net" $x
}

# transistors

# Kinds: p has its gates up, pd (pfet) and n (nfet) have them down. The
# source and drain strips are hooked on the far side from the gates. A dummy
# is one metal1 plate over all its terminals.
proc mos {name kind w l nf x y strips gate sdchannel gatechannel} {
    switch $kind {
        p {
            set device sky130_fd_pr__pfet_01v8
            set contacts {topc 1 botc 0}
            set sdy [expr {$y - 0.18}]
            set gy [expr {$y + $w / 2.0 + 0.14}]
        }
        pd {
            set device sky130_fd_pr__pfet_01v8
            set contacts {topc 0 botc 1}
            set sdy [expr {$y + 0.18}]
            set gy [expr {$y - $w / 2.0 - 0.14}]
        }
        n {
            set device sky130_fd_pr__nfet_01v8
            set contacts {topc 0 botc 1}
            set sdy [expr {$y + 0.155}]
            set gy [expr {$y - $w / 2.0 - 0.12}]
        }
    }
    place $name $device $x $y w $w l $l nf $nf guard 0 {*}$contacts
    set pitch [expr {$l + 0.29}]
    set first [expr {$x - $nf * $pitch / 2.0}]

    if {[lindex $strips 0] eq "dummy"} {
        set sdhalf [expr {$w / 2.0 - 0.03}]
        set low [expr {min($sdy - $sdhalf, $gy - 0.115)}]
        set high [expr {max($sdy + $sdhalf, $gy + 0.115)}]
        rect metal1 [expr {$first - 0.115}] $low [expr {$first + $nf * $pitch + 0.115}] $high
        hook $sdchannel [lindex $strips 1] $first $sdy
        return
    }

    for {set k 0} {$k <= $nf} {incr k} {
        hook $sdchannel [lindex $strips $k] [expr {$first + $k * $pitch}] $sdy
    }
    set finger [expr {$first + $pitch / 2.0}]
    if {$nf > 1} {
        rect metal1 $finger [expr {$gy - 0.115}] [expr {$finger + ($nf - 1) * $pitch}] [expr {$gy + 0.115}]
    }
    hook $gatechannel $gate $finger $gy
}

# A row of devices, left to right from x. Returns the right end.
proc row {kind y sdchannel gatechannel x devices} {
    global centre
    foreach device $devices {
        lassign $device name w l nf strips gate
        set half [expr {$nf * ($l + 0.29) / 2.0 + 0.4}]
        set x [expr {$x + $half}]
        mos $name $kind $w $l $nf $x $y $strips $gate $sdchannel $gatechannel
        dict set centre $name $x
        set x [expr {$x + $half + 0.1}]
    }
    return $x
}

proc span {devices} {
    set total -0.1
    foreach device $devices {
        lassign $device name w l nf
        set total [expr {$total + $nf * ($l + 0.29) + 0.9}]
    }
    return $total
}

# floorplan

# Resistors on the left, the vertical metal3 spines in the middle, the
# transistor rows on the right. Every channel holds the tracks of one side of
# one row, so risers coming from two rows never meet.
set spine_x 84.8
set column_x 94.4

# Each differential pair of tracks sits between like neighbours with equal
# extents, so both sides carry the same capacitance and coupling. The two
# StrongARM outputs never run side by side, because they swing apart.
channel r -4.7 {pbias}
channel rs -4.0 {vss}
channel r -3.3 {pre_b pre_a vss}
channel b 0.35 {dec_a q_b clk clk_b q dec_b}
channel dn 8.0 {dec_a mid_a q_b clk_b vss out q mid_b dec_b}
channel dp 14.3 {vin pbias ptail dec_a mid_a q_b clk_b q_s sa_tail q_b_s out q mid_b dec_b}

# The preamplifier outputs run between VSS shields, and nothing that switches
# lies next to them, so the StrongARM's kick reaches both alike.
channel f 32.9 {pbias dec_a q_b clk clk_b q dec_b}
channel below_pre_a 37.8 {vss}
channel f 38.5 {pre_a}
channel between 39.2 {vss}
channel f 39.9 {pre_b}
channel fc 40.6 {vss}
channel hc 45.25 {ptail cas_a pre_a pre_b cas_b}
channel hc_top 48.75 {ptail}
channel hp 49.45 {cas_a ptail cas_b}
channel j 59.9 {inp inn}

# PMOS row: bias mirror, StrongARM mirrored about its tail, SR latch, inverters
set start [expr {$column_x + 1.0}]
set latch_start [row p 28.15 dp f $start {
    {dummy_bias1 2 4 1 {dummy vin} {}}
    {bias 2 4 1 {vin pbias} pbias}
    {tail 6 4 1 {vin ptail} pbias}
    {dummy_bias2 2 4 1 {dummy vin} {}}
    {dummy_sp1 1 0.5 1 {dummy vin} {}}
    {sp_a 1 0.5 1 {dec_a mid_a} dec_b}
    {sa_a 2 1 1 {mid_a sa_tail} pre_a}
    {sa_tail1 1 0.15 1 {sa_tail vin} clk_b}
    {sa_tail2 1 0.15 1 {vin sa_tail} clk_b}
    {sa_b 2 1 1 {sa_tail mid_b} pre_b}
    {sp_b 1 0.5 1 {mid_b dec_b} dec_a}
    {dummy_sp2 1 0.5 1 {dummy vin} {}}
}]
set pmos_end [row p 28.15 dp f $latch_start {
    {clk_p 0.84 0.15 1 {vin clk_b} clk}
    {q_p1 0.84 0.15 1 {vin q_s} dec_b}
    {q_p2 0.84 0.15 1 {q_s q} q_b}
    {qb_p1 0.84 0.15 1 {vin q_b_s} dec_a}
    {qb_p2 0.84 0.15 1 {q_b_s q_b} q}
    {out_p 0.84 0.15 1 {vin out} q_b}
}]
set axis [expr {([dict get $centre sa_tail1] + [dict get $centre sa_tail2]) / 2.0}]

# NMOS row: cross pair and resets mirrored under the StrongARM, the latch
# under its PMOS
set strongarm {
    {dummy_sn1 1 0.5 1 {dummy vss} {}}
    {rst_ma 0.42 0.15 1 {mid_a vss} clk_b}
    {rst_a 0.42 0.15 1 {vss dec_a} clk_b}
    {sn_a 1 0.5 1 {dec_a vss} dec_b}
    {sn_b 1 0.5 1 {vss dec_b} dec_a}
    {rst_b 0.42 0.15 1 {dec_b vss} clk_b}
    {rst_mb 0.42 0.15 1 {vss mid_b} clk_b}
    {dummy_sn2 1 0.5 1 {dummy vss} {}}
}
row n 6.0 dn b [expr {$axis - [span $strongarm] / 2.0}] $strongarm
set nmos_end [row n 6.0 dn b $latch_start {
    {clk_n 0.42 0.15 1 {vss clk_b} clk}
    {q_n1 0.42 0.15 1 {vss q} dec_b}
    {q_n2 0.42 0.15 1 {q vss} q_b}
    {qb_n1 0.42 0.15 1 {vss q_b} dec_a}
    {qb_n2 0.42 0.15 1 {q_b vss} q}
    {out_n 0.42 0.15 1 {vss out} q_b}
}]

# Preamplifier cascodes, units of 2 x 2.5 um, order D A B B A D
set cascode {}
foreach {name side} {dummy_cas1 d cas_a1 a cas_b1 b cas_b2 b cas_a2 a dummy_cas2 d} {
    switch $side {
        a {lappend cascode [list $name 2.5 0.5 2 {cas_a pre_a cas_a} vss]}
        b {lappend cascode [list $name 2.5 0.5 2 {cas_b pre_b cas_b} vss]}
        d {lappend cascode [list $name 2.5 0.5 2 {dummy ptail} {}]}
    }
}
set cascode_end [row pd 43.0 hc fc $start $cascode]

# Preamplifier input pair, units of 2 x 6.25 um, common centroid D ABBA ABBA D
set pair {}
foreach {name side} {dummy_in1 d in_a1 a in_b1 b in_b2 b in_a2 a in_a3 a in_b3 b in_b4 b in_a4 a dummy_in2 d} {
    switch $side {
        a {lappend pair [list $name 6.25 0.8 2 {ptail cas_a ptail} inp]}
        b {lappend pair [list $name 6.25 0.8 2 {ptail cas_b ptail} inn]}
        d {lappend pair [list $name 6.25 0.8 2 {dummy ptail} {}]}
    }
}
set pair_end [row p 55.1 hp j $start $pair]

# wells and taps

set right [expr {$nmos_end + 0.6}]
ring $column_x 4.6 $right 7.2 psd psc
mcon [expr {$column_x + 0.6}] 7.2
hook dn vss [expr {$column_x + 0.6}] 7.2

set right [expr {$pmos_end + 0.6}]
ring $column_x 24.2 $right 32.1 nsd nsc
rect nwell [expr {$column_x - 0.365}] 23.835 [expr {$right + 0.365}] 32.465
mcon [expr {$column_x + 0.6}] 24.2
hook dp vin [expr {$column_x + 0.6}] 24.2

# The preamplifier's n-well is its tail node, tied where the ptail track
# crosses the ring.
set right [expr {max($cascode_end, $pair_end) + 0.6}]
ring $column_x 40.8 $right 59.15 nsd nsc
rect nwell [expr {$column_x - 0.365}] 40.435 [expr {$right + 0.365}] 59.515
set level [dict get $track "hc ptail"]
mcon $column_x $level
via1 $column_x $level
dict lappend hooks "hc ptail" $column_x

# resistors

# One generated array of 99 strips, each 0.35 x 50 um: a dummy, the two
# 1.4 mm loads interleaved ABBA, a dummy, the 2 mm bias resistor, a dummy.
set strips 99
set array_x 42.0
set array_y 27.95
set length 50
place loads sky130_fd_pr__res_high_po_0p35 $array_x $array_y w 0.35 l $length nx $strips guard 0

set pad [expr {$length / 2.0 + 1.0}]
set pad_end [expr {$length / 2.0 + 2.05}]
set top_ring [expr {$array_y + $pad_end + 0.7}]
set bottom_ring [expr {$array_y - $pad_end - 0.7}]
set link_top [list [expr {$top_ring + 0.7}] [expr {$top_ring + 1.4}]]
set link_bottom [list [expr {$bottom_ring - 0.7}] [expr {$bottom_ring - 1.4}]]

proc strip_x {index} {
    global array_x strips
    return [expr {$array_x + ($index - ($strips - 1) / 2.0) * 0.83}]
}

# Link strip ends on one side (1 top, -1 bottom) through a metal2 track
proc link {first second side level} {
    global array_y pad
    set y [expr {$array_y + $side * $pad}]
    foreach index [list $first $second] {
        set x [strip_x $index]
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $level
        via1 $x $level
    }
    rect metal2 [strip_x $first] [expr {$level - 0.15}] [strip_x $second] [expr {$level + 0.15}]
}

# Series chain over the given strips: starts and ends at the bottom
proc chain {indices level_index start finish} {
    global array_y pad link_top link_bottom
    hook r $start [strip_x [lindex $indices 0]] [expr {$array_y - $pad}]
    for {set k 0} {$k < [llength $indices] - 1} {incr k} {
        if {$k % 2 == 0} {
            link [lindex $indices $k] [lindex $indices $k+1] 1 [lindex $link_top $level_index]
        } else {
            link [lindex $indices $k] [lindex $indices $k+1] -1 [lindex $link_bottom $level_index]
        }
    }
    hook r $finish [strip_x [lindex $indices end]] [expr {$array_y - $pad}]
}

set load_a {}
set load_b {}
for {set group 0} {$group < 14} {incr group} {
    set base [expr {1 + 4 * $group}]
    lappend load_a $base [expr {$base + 3}]
    lappend load_b [expr {$base + 1}] [expr {$base + 2}]
}
set bias_strips {}
for {set index 58} {$index < 98} {incr index} {
    lappend bias_strips $index
}
chain $load_a 0 pre_a vss
chain $load_b 1 pre_b vss
chain $bias_strips 0 pbias vss

ring [expr {[strip_x 0] - 0.9}] $bottom_ring [expr {[strip_x 98] + 0.9}] $top_ring psd psc

# Dummies tie both ends to VSS and hold the ring to it
foreach index {0 57 98} {
    set x [strip_x $index]
    hook r vss $x [expr {$array_y - $pad}]
    mcon $x $bottom_ring
    rect metal1 [expr {$x - 0.115}] [expr {$array_y + $pad}] [expr {$x + 0.115}] $top_ring
    mcon $x $top_ring
}

# shields reach past the StrongARM's input gates
set shield_end [expr {[tcl::mathfunc::max {*}[dict get $hooks "f pre_a"] {*}[dict get $hooks "f pre_b"]] + 1.0}]
foreach key {{below_pre_a vss} {between vss} {fc vss}} {
    dict lappend hooks $key $shield_end
}
dict lappend hooks "hc_top ptail" {*}[dict get $hooks "hc ptail"]
dict lappend hooks "rs vss" [strip_x 0]

# spines

# Metal3 verticals, one a net, with a via onto each of its tracks. Those
# that reach the resistors or the ports run left of the rows, with two VSS
# shields beside the preamplifier outputs. The StrongARM's and the latch's
# run over the rows, mirrored about the StrongARM's axis, to keep those
# nodes light.
set left_spines {vss pre_a shield pre_b shield pbias vin ptail cas_a cas_b inp inn}
set local_spines {q_b -3.5 dec_a -2.1 mid_a -0.7 mid_b 0.7 dec_b 2.1 q 3.5 clk_b 4.9 clk 5.6 out 6.3}
set ports {inp inn clk out vin vss}
set pairs {{pre_a pre_b} {mid_a mid_b} {dec_a dec_b} {q q_b} {cas_a cas_b}}

set spine [dict create]
set shields {}
set index 0
foreach net $left_spines {
    set x [expr {$spine_x + 0.7 * $index}]
    incr index
    if {$net eq "shield"} {
        lappend shields $x
    } else {
        dict set spine $net $x
    }
}
dict for {net offset} $local_spines {
    dict set spine $net [expr {$axis + $offset}]
}

set low [dict create]
set high [dict create]
dict for {net x} $spine {
    set levels {}
    dict for {key level} $track {
        lassign $key channel name
        if {$name eq $net && [dict exists $hooks $key]} {
            dict lappend hooks $key $x
            via2 $x $level
            lappend levels $level
        }
    }
    dict set low $net [tcl::mathfunc::min {*}$levels]
    dict set high $net [tcl::mathfunc::max {*}$levels]
}

foreach pair $pairs {
    set bottom [tcl::mathfunc::min {*}[lmap net $pair {dict get $low $net}]]
    set top [tcl::mathfunc::max {*}[lmap net $pair {dict get $high $net}]]
    foreach net $pair {
        dict set low $net $bottom
        dict set high $net $top
    }
}
set top [dict get $high pre_a]
dict set high vss [expr {max([dict get $high vss], $top)}]
set level [dict get $track "r vss"]
foreach x $shields {
    rect metal3 [expr {$x - 0.15}] [dict get $low pre_a] [expr {$x + 0.15}] $top
    via2 $x $level
    dict lappend hooks "r vss" $x
}

dict for {net x} $spine {
    set bottom [dict get $low $net]
    set top [dict get $high $net]
    if {$top - $bottom < 1.0} {
        set bottom [expr {$top - 1.0}]
    }
    rect metal3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
    set port [lsearch $ports $net]
    if {$port >= 0} {
        square metal3 $x $top 0.15
        label $net c metal3
        port make [expr {$port + 1}]
    }
}

# tracks

# Equal extents for the two sides of every pair and for the shields
proc balance {keys} {
    global hooks
    set xs {}
    foreach key $keys {
        lappend xs {*}[dict get $hooks $key]
    }
    set ends [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    foreach key $keys {
        dict set hooks $key $ends
    }
}

foreach channel {r b dn dp f hc hp} {
    foreach pair $pairs {
        set keys [lmap net $pair {list $channel $net}]
        if {[dict exists $hooks [lindex $keys 0]] && [dict exists $hooks [lindex $keys 1]]} {
            balance $keys
        }
    }
}
balance {{below_pre_a vss} {between vss} {fc vss}}
balance {{hc ptail} {hc_top ptail}}
balance {{r vss} {rs vss}}

dict for {key xs} $hooks {
    set level [dict get $track $key]
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    rect metal2 [expr {$left - 0.16}] [expr {$level - 0.15}] [expr {$right + 0.16}] [expr {$level + 0.15}]
}

select top cell
gds write build/layout/ldo_comparator.gds
quit -noprompt
