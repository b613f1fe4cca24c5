set flow_dir [file dirname [file normalize [info script]]]
source [file join $flow_dir reports.tcl]

set run $::env(FLOW_RUN)
set results [file join $run results sky130hd sequencer base]
set timing [file join $run timing]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane

# CORNERS
# Slow Liberty with the maximum RC rules, fast with the minimum.
set corners {
    slow {sky130_fd_sc_hd__ss_n40C_1v60.lib rules.openrcx.sky130A.max.calibre}
    fast {sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre}
}

proc time_corner {corner lib rule_file} {
    global results timing flow_dir

    read_db [file join $results 6_final.odb]
    read_liberty $lib
    read_sdc [file join $flow_dir sequencer.sdc]
    set_propagated_clock [all_clocks]

    define_process_corner -ext_model_index 0 $corner
    extract_parasitics -ext_model_file $rule_file
    set spef [file join $timing sequencer_$corner.spef]
    write_spef $spef
    read_spef $spef

    set paths [file join $timing paths_$corner.rpt]
    report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $paths
    report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $paths
    report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths

    # A port without a delay or an unclocked register would leave its paths out of the slack.
    set constraints [file join $timing constraints_$corner.rpt]
    check_setup -verbose > $constraints
    if {[file size $constraints] > 0} {error "the constraints leave paths untimed, see $constraints"}

    set fh [open [file join $timing $corner.rpt] w]
    puts $fh "setup_slack_ns = [format %.4f [worst_slack -max]]"
    puts $fh "hold_slack_ns = [format %.4f [worst_slack -min]]"
    close $fh
}

# Each corner is timed in an OpenROAD of its own, so that only one Liberty corner is
# ever loaded and no clock latency mixes two corners.
if {[info exists ::env(FLOW_CORNER)]} {
    set corner $::env(FLOW_CORNER)
    lassign [dict get $corners $corner] lib rule
    time_corner $corner $liberty/$lib $rules/$rule
    exit
}

# DESIGN SIZE
# Fill and tap cells are left out of the count and the cell area.
file mkdir $timing
read_db [file join $results 6_final.odb]
set block [ord::get_db_block]
set units [$block getDefUnits]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
    incr cells
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
set core [$block getCoreArea]
set fh [open [file join $timing design.rpt] w]
puts $fh "cells = $cells"
puts $fh "cell_area_um2 = [format %.1f $cell_area]"
puts $fh "core_width_um = [format %.2f [expr {double([$core dx]) / $units}]]"
puts $fh "core_height_um = [format %.2f [expr {double([$core dy]) / $units}]]"
close $fh

# TIMING
set reports {}
foreach corner [dict keys $corners] {
    file delete [file join $timing $corner.rpt]
    set ::env(FLOW_CORNER) $corner
    if {[catch {exec openroad -no_init -threads 1 -exit [file join $flow_dir sequencer.tcl] \
            > [file join $timing $corner.log] 2>@1} message]} {
        puts stderr "sequencer.tcl: the $corner corner failed ($message), see [file join $timing $corner.log]"
        exit 1
    }
    lappend reports [list $corner [file join $timing $corner.rpt]]
}
unset ::env(FLOW_CORNER)

if {[catch {flowreport::worst_slacks $reports} worst]} {
    puts stderr "sequencer.tcl: $worst"
    exit 1
}
foreach item $reports {
    lassign $item corner path
    set figures [flowreport::figures $path {setup_slack_ns hold_slack_ns}]
    puts "$corner corner: setup slack [dict get $figures setup_slack_ns] ns, hold slack [dict get $figures hold_slack_ns] ns"
}
puts "worst setup slack [dict get $worst setup_slack_ns] ns ([dict get $worst setup_slack_ns_corner])"
puts "worst hold slack [dict get $worst hold_slack_ns] ns ([dict get $worst hold_slack_ns_corner])"
exit
