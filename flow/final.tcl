# Timing and power of the routed accumulator at one corner

set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules_dir $::env(PDK_ROOT)/sky130A/libs.tech/openlane
set vdd 1.8

# Liberty and extraction rules
# The slow view is timed with the maximum RC and the fast one with the minimum.
switch $corner {
    slow    { set view ss_100C_1v60; set rc max }
    fast    { set view ff_n40C_1v95; set rc min }
    typical { set view tt_025C_1v80; set rc nom }
    default { error "unknown corner $corner" }
}

read_liberty $lib_dir/sky130_fd_sc_hd__$view.lib
read_db $results/5_route.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules_dir/rules.openrcx.sky130A.$rc.calibre
write_spef $results/final_$corner.spef
read_spef $results/final_$corner.spef

# Outputs left open (dummy clock loads, spare tie and adder outputs) are the
# only drivers allowed without parasitics.
with_output_to_variable annotation {
    report_parasitic_annotation -report_unannotated
}
if {![regexp {Found 0 partially unannotated drivers} $annotation]} {
    error "partly annotated nets at $corner"
}
set open_outputs 0
foreach line [split $annotation "\n"] {
    if {![regexp {^ (\S+)$} $line -> name]} {
        continue
    }
    set net [[get_pins $name] net]
    if {$net ne "NULL"
        && [llength [get_pins -of_objects $net -filter "direction == input"]]
           + [llength [get_ports -quiet -of_objects $net]] > 0} {
        error "$name drives a net without parasitics at $corner"
    }
    incr open_outputs
}
puts "drivers left open: $open_outputs"

# Derates as the timer holds them
# write_sdc gives back the derates that are in force, whatever form the
# constraint file used.
set sdc_copy $results/final_$corner.sdc
write_sdc $sdc_copy
set file [open $sdc_copy]
set constraints [read $file]
close $file

foreach key {early_cell early_net late_cell late_net} {
    set factor($key) {}
}
foreach line [split $constraints "\n"] {
    if {![regexp {^set_timing_derate\s} $line]
        || [regexp {get_|-clock|-data|-cell_check} $line]} {
        continue
    }
    set value [lindex $line end]
    set kinds {cell net}
    if {[string match {*-cell_delay*} $line]} {
        set kinds cell
    } elseif {[string match {*-net_delay*} $line]} {
        set kinds net
    }
    foreach edge {early late} {
        if {[string match "*-$edge*" $line]} {
            foreach kind $kinds {
                set factor(${edge}_$kind) $value
            }
        }
    }
}
set derate {}
foreach key {early_cell early_net late_cell late_net} {
    if {$factor($key) eq {}} {
        error "no $key derate in force"
    }
    lappend derate [expr {abs($factor($key) - 1.0) * 100.0}]
}
set derate_pct [tcl::mathfunc::min {*}$derate]

proc checked_slack {kind} {
    set slack [worst_slack -$kind]
    if {![string is double -strict $slack] || $slack > 1e6} {
        error "no constrained $kind path"
    }
    return $slack
}

# Timing
if {$corner eq "slow"} {
    with_output_to_variable setup_problems {
        check_setup -verbose
    }
    if {[string trim $setup_problems] ne {}} {
        puts $setup_problems
        error "check_setup found unconstrained or unclocked logic"
    }
    report_checks -path_delay max -format full_clock_expanded -digits 3
    report_check_types -max_slew -max_capacitance -violators
    puts "setup_slack_ns = [format %.3f [checked_slack max]]"
    puts "derate_pct = [format %g $derate_pct]"
}
if {$corner eq "fast"} {
    report_checks -path_delay min -format full_clock_expanded -digits 3
    puts "hold_slack_ns = [format %.3f [checked_slack min]]"
    puts "derate_pct = [format %g $derate_pct]"
}

# Own current
# Activities are in transitions per clock period at 1 MHz. Every input is
# static, and every register holds its state unless it is set below. That
# leaves the synchroniser, the run of decisions and its direction still, with
# the run's clock gate closed, as a hold or a long run keeps them. A hold has
# every comparator low and every clock gate closed. A step counts K up by one
# a cycle with the register gate open, so count bit b toggles once every 2^b
# cycles, and one thermometer line moves a cycle, the most that a step
# smaller than 128 can move. A fast step moves 32 lines every cycle, the
# largest outer step, with every count bit toggling at random. No sequence
# keeps that up for long, so it bounds the current of a fast acquisition. A
# wait holds K and counts the wait down by one a cycle behind its own gate, as
# the loop does for most cycles at light load. Everything else is propagated
# from these by the timer.
proc supply_ua {power} {
    return [expr {$power / $::vdd * 1e6}]
}

proc register_q {port} {
    set registers {}
    foreach cell [get_fanin -to $port -flat -only_cells -startpoints_only] {
        if {[get_full_name $cell] in $::register_names} {
            lappend registers $cell
        }
    }
    if {[llength $registers] != 1} {
        error "[get_full_name $port] is not driven by one register"
    }
    return [get_pins -of_objects [lindex $registers 0] -filter "direction == output"]
}

proc count_q {bit} {
    if {$bit < 7} {
        return [register_q [get_ports "fine\[$bit\]"]]
    }
    return [register_q [get_ports "code\[[expr {$bit - 7}]\]"]]
}

# Registers behind one clock gate, through the clock tree's buffers
proc gated_registers {gate} {
    set registers {}
    set pending [get_pins -of_objects $gate -filter "direction == output"]
    while {[llength $pending] > 0} {
        set pin [lindex $pending 0]
        set pending [lrange $pending 1 end]
        set net [$pin net]
        if {$net eq "NULL"} {
            continue
        }
        foreach load [get_pins -of_objects $net -filter "direction == input"] {
            set cell [get_cells -of_objects $load]
            if {[get_full_name $cell] in $::register_names} {
                lappend registers $cell
            } else {
                lappend pending {*}[get_pins -of_objects $cell -filter "direction == output"]
            }
        }
    }
    return $registers
}

proc set_workload {workload} {
    set counted_bits {}
    set random_bits {}
    set wait_bits {}
    switch $workload {
        hold {
            set stepping 0; set waiting 0; set lines_moved 0
        }
        step {
            set stepping 1; set waiting 0; set lines_moved 1
            set counted_bits {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14}
        }
        fast_step {
            set stepping 1; set waiting 0; set lines_moved 32
            set random_bits {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14}
        }
        wait {
            set stepping 0; set waiting 1; set lines_moved 0
            set wait_bits {0 1 2 3 4 5 6 7 8 9 10}
        }
        default { error "unknown workload $workload" }
    }

    foreach purpose {register run wait} {
        set gate($purpose) {}
    }
    foreach cell [get_cells -hierarchical -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*"] {
        if {![regexp {^(register|run|wait)_gate\.} [get_full_name $cell] -> purpose]
            || $gate($purpose) ne {}} {
            error "unexpected clock gate [get_full_name $cell]"
        }
        set gate($purpose) $cell
    }
    foreach purpose {register run wait} {
        if {$gate($purpose) eq {}} {
            error "no $purpose clock gate"
        }
    }
    # Synthesis keeps the wait bits' names, which give their places.
    set wait_q {}
    foreach register [gated_registers $gate(wait)] {
        if {![regexp {^wait_count\[([0-9]+)\]} [get_full_name $register] -> bit]
            || [dict exists $wait_q $bit]} {
            error "unexpected register [get_full_name $register] behind the wait gate"
        }
        dict set wait_q $bit [get_pins -of_objects $register -filter "direction == output"]
    }
    if {[lsort -integer [dict keys $wait_q]] ne {0 1 2 3 4 5 6 7 8 9 10}} {
        error "wait bits [lsort -integer [dict keys $wait_q]] behind the wait gate"
    }

    # The default also seeds the tie cells, which would otherwise toggle.
    set_power_activity -input -activity 0 -duty 0.5
    set_power_activity -input_ports [get_ports {preset[*]}] -activity 0 -duty 0.5
    set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
    set_power_activity -input_ports [get_ports {above far_above far_below}] -activity 0 -duty 0
    set_power_activity -input_ports [get_ports below] -activity 0 -duty $stepping
    set_power_activity -pins [get_pins -of_objects $gate(register) -filter "name == GATE"] \
        -activity 0 -duty $stepping
    set_power_activity -pins [get_pins -of_objects $gate(run) -filter "name == GATE"] \
        -activity 0 -duty 0
    set_power_activity -pins [get_pins -of_objects $gate(wait) -filter "name == GATE"] \
        -activity 0 -duty $waiting

    foreach register $::register_names {
        set_power_activity -pins [get_pins -of_objects [get_cells $register] \
            -filter "direction == output"] -activity 0 -duty 0.5
    }
    foreach bit $counted_bits {
        set_power_activity -pins [count_q $bit] -activity [expr {pow(2, -$bit)}] -duty 0.5
    }
    foreach bit $random_bits {
        set_power_activity -pins [count_q $bit] -activity 0.5 -duty 0.5
    }
    foreach bit $wait_bits {
        set_power_activity -pins [dict get $wait_q $bit] -activity [expr {pow(2, -$bit)}] \
            -duty 0.5
    }
    for {set line 0} {$line < 255} {incr line} {
        set_power_activity -pins [register_q [get_ports "unit_on\[$line\]"]] \
            -activity [expr {$lines_moved / 255.0}] -duty 0.5
    }
}

if {$corner eq "typical"} {
    set register_names {}
    foreach register [all_registers -cells] {
        lappend register_names [get_full_name $register]
    }
    set_workload hold
    report_power
    lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
    puts "logic_leakage_ua = [format %.3g [supply_ua $leakage]]"
    puts "logic_hold_ua = [format %.3f [supply_ua $total]]"

    foreach workload {step fast_step wait} {
        set_workload $workload
        report_power
        lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
        puts "logic_${workload}_ua = [format %.3f [supply_ua $total]]"
    }
}
