# Runs the sequencer through the OpenROAD flow on sky130hd and prints its routing violations,
# the worst setup and hold slack of the slow and fast corners, and the reset test's errors on
# the final netlist.
# usage: tclsh benches/flow.tcl [RUN_FOLDER]
# RUN_FOLDER defaults to $SIGNOFF_DIR under signoff, else build/flow.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]
source [file join $root benches logic.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[llength $argv] > 0} {
    set run [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    set run [file join $root build flow]
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {fail "$name is not set"}
}

# FLOW
# Every run starts from an empty work folder, so make never reuses a stale step.
set work [file join $run orfs]
file delete -force $work
file mkdir $work
cd $run

# Yosys's ABC can hang when TERM is unset or dumb and TMPDIR is long, as it may be in CI.
set env(TMPDIR) /tmp
set command [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=1 finish]
if {[catch {exec {*}$command > [file join $run flow.log] < /dev/null 2>@1}]} {
    fail "the flow failed, see [file join $run flow.log]"
}

# TIMING
set env(FLOW_RUN) $work
if {[catch {exec openroad -no_init -threads 1 -exit [file join $root flow sequencer.tcl] \
        > [file join $run timing.log] < /dev/null 2>@1}]} {
    fail "the timing script failed, see [file join $run timing.log]"
}

# RESET TEST ON THE FINAL NETLIST
set netlist [file join $work results sky130hd sequencer base 6_final.v]
if {![file readable $netlist]} {fail "the flow wrote no final netlist $netlist"}
set reset_dir [file join $run reset_final]
file mkdir $reset_dir
if {[catch {
    lassign [logic::cell_models] models macros
    logic::reset_test $reset_dir [concat $models [list $netlist]] $macros
} reset]} {
    fail "reset test on the final netlist: $reset"
}

# FIGURES
if {[catch {flowreport::summary $work} summary]} {fail $summary}
dict with summary {
    puts "flow: $cells cells of $cell_area_um2 um2 (fill and taps aside), core $core_width_um x $core_height_um um"
    puts "flow: $markers DRC markers and $antennas antenna nets after detailed routing"
    puts "flow: worst setup slack at the $setup_slack_ns_corner corner, worst hold slack at the $hold_slack_ns_corner corner"
    puts "violations = $violations"
    puts "setup_slack_ns = $setup_slack_ns"
    puts "hold_slack_ns = $hold_slack_ns"
}
puts "flow: final netlist after reset, [dict get $reset unknown_outputs] outputs unknown and [dict get $reset reset_idle_errors] away from idle"
puts "reset_final_errors = [logic::reset_errors $reset]"

