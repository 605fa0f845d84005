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
# above and below low and the register clock gate closed. A step counts the
# code up by one a cycle with that gate open, so code bit k toggles once every
# 2^k cycles and exactly one of the 255 thermometer flops toggles a cycle. A
# fast step moves 16 lines every cycle, the largest step of the rule, with the
# code's upper four bits counting and the lower four still. No code sequence
# keeps that up for long, so it bounds the current of a fast acquisition.
# Everything else is propagated from these by the timer.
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

proc set_workload {workload} {
    switch $workload {
        hold      { set stepping 0; set counted_bits {}; set lines_moved 0 }
        step      { set stepping 1; set counted_bits {0 1 2 3 4 5 6 7}; set lines_moved 1 }
        fast_step { set stepping 1; set counted_bits {4 5 6 7}; set lines_moved 16 }
        default   { error "unknown workload $workload" }
    }

    foreach purpose {register run} {
        set gate($purpose) {}
    }
    foreach cell [get_cells -hierarchical -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*"] {
        if {![regexp {^(register|run)_gate\.} [get_full_name $cell] -> purpose]
            || $gate($purpose) ne {}} {
            error "unexpected clock gate [get_full_name $cell]"
        }
        set gate($purpose) $cell
    }
    foreach purpose {register run} {
        if {$gate($purpose) eq {}} {
            error "no $purpose clock gate"
        }
    }

    # The default also seeds the tie cells, which would otherwise toggle.
    set_power_activity -input -activity 0 -duty 0.5
    set_power_activity -input_ports [get_ports {preset[*]}] -activity 0 -duty 0.5
    set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
    set_power_activity -input_ports [get_ports above] -activity 0 -duty 0
    set_power_activity -input_ports [get_ports below] -activity 0 -duty $stepping
    set_power_activity -pins [get_pins -of_objects $gate(register) -filter "name == GATE"] \
        -activity 0 -duty $stepping
    set_power_activity -pins [get_pins -of_objects $gate(run) -filter "name == GATE"] \
        -activity 0 -duty 0

    foreach register $::register_names {
        set_power_activity -pins [get_pins -of_objects [get_cells $register] \
            -filter "direction == output"] -activity 0 -duty 0.5
    }
    set lowest [lindex $counted_bits 0]
    foreach bit $counted_bits {
        set_power_activity -pins [register_q [get_ports "code\[$bit\]"]] \
            -activity [expr {pow(2, $lowest - $bit)}] -duty 0.5
    }
    for {set line 1} {$line < 256} {incr line} {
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

    foreach workload {step fast_step} {
        set_workload $workload
        report_power
        lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
        puts "logic_${workload}_ua = [format %.3f [supply_ua $total]]"
    }
}
