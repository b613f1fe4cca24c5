# Reads flow reports of known content, and broken ones that must be refused.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source flow/reports.tcl

set cases tests/cases
set scratch [file join $root build tests flow]
file delete -force $scratch
file mkdir $scratch
source [file join $root tests expect.tcl]

# Runs a script and returns ok and its result, or failed and the message.
proc attempt {script} {
    if {[catch {uplevel 1 $script} result]} {return [list failed $result]}
    return [list ok $result]
}

proc timing {name} {return tests/cases/flow_timing_$name.rpt}

# WORST OF THE CORNERS
lassign [attempt {flowreport::worst_slacks [list [list slow [timing slow]] [list fast [timing fast]]]}] status worst
expect "known answer, setup" {$status eq "ok" && [dict get $worst setup_slack_ns] == 8.8732 && [dict get $worst setup_slack_ns_corner] eq "slow"}
expect "known answer, hold" {$status eq "ok" && [dict get $worst hold_slack_ns] == 0.1646 && [dict get $worst hold_slack_ns_corner] eq "fast"}

lassign [attempt {flowreport::worst_slacks [list [list slow [timing a]] [list fast [timing b]]]}] status worst
expect "setup worse at slow" {$status eq "ok" && [dict get $worst setup_slack_ns] == 3.21 && [dict get $worst setup_slack_ns_corner] eq "slow"}
expect "negative hold at fast" {$status eq "ok" && [dict get $worst hold_slack_ns] == -0.05 && [dict get $worst hold_slack_ns_corner] eq "fast"}

lassign [attempt {flowreport::worst_slacks [list [list slow [timing b]] [list fast [timing a]]]}] status worst
expect "setup worse at fast" {$status eq "ok" && [dict get $worst setup_slack_ns] == 3.21 && [dict get $worst setup_slack_ns_corner] eq "fast"}
expect "negative hold at slow" {$status eq "ok" && [dict get $worst hold_slack_ns] == -0.05 && [dict get $worst hold_slack_ns_corner] eq "slow"}

lassign [attempt {flowreport::worst_slacks [list [list fast [timing a]] [list slow [timing b]]]}] status worst
expect "corners listed the other way" {$status eq "ok" && [dict get $worst setup_slack_ns_corner] eq "fast" && [dict get $worst hold_slack_ns_corner] eq "slow"}

foreach broken {nohold twice unit unconstrained error} {
    lassign [attempt {flowreport::worst_slacks [list [list slow [timing slow]] [list fast [timing $broken]]]}] status worst
    expect "timing report '$broken' fails" {$status eq "failed"}
}
lassign [attempt {flowreport::worst_slacks [list [list slow [timing slow]] [list fast $scratch/absent.rpt]]}] status worst
expect "missing timing report fails" {$status eq "failed"}
lassign [attempt {flowreport::worst_slacks {}}] status worst
expect "no corner fails" {$status eq "failed"}

# DETAILED ROUTING
lassign [attempt {flowreport::drc_markers $cases/flow_drc_three.rpt $cases/flow_route_three.txt}] status markers
expect "three markers" {$status eq "ok" && $markers == 3}
lassign [attempt {flowreport::drc_markers $cases/flow_drc_empty.rpt $cases/flow_route_clean.txt}] status markers
expect "clean route" {$status eq "ok" && $markers == 0}
lassign [attempt {flowreport::drc_markers $cases/flow_drc_empty.rpt $cases/flow_route_three.txt}] status markers
expect "empty report against three in the log fails" {$status eq "failed"}
lassign [attempt {flowreport::drc_markers $cases/flow_drc_three.rpt $cases/flow_route_clean.txt}] status markers
expect "three markers against none in the log fails" {$status eq "failed"}
lassign [attempt {flowreport::drc_markers $cases/flow_drc_empty.rpt $cases/flow_route_stopped.txt}] status markers
expect "route log without a summary fails" {$status eq "failed"}
lassign [attempt {flowreport::drc_markers $cases/flow_drc_nobox.rpt $cases/flow_route_three.txt}] status markers
expect "marker without a box fails" {$status eq "failed"}
lassign [attempt {flowreport::drc_markers $cases/flow_drc_garbled.rpt $cases/flow_route_three.txt}] status markers
expect "garbled marker file fails" {$status eq "failed"}
lassign [attempt {flowreport::drc_markers $scratch/absent.rpt $cases/flow_route_clean.txt}] status markers
expect "missing marker file fails" {$status eq "failed"}

lassign [attempt {flowreport::antenna_nets $cases/flow_route_three.txt}] status nets
expect "antenna nets after repair" {$status eq "ok" && $nets == 1}
lassign [attempt {flowreport::antenna_nets $cases/flow_route_stopped.txt}] status nets
expect "route log without an antenna check fails" {$status eq "failed"}

# WHOLE RUN
# A work folder laid out as the flow leaves it, from the case files.
proc lay_out {name drc route files} {
    global cases scratch
    set work [file join $scratch $name]
    set base [list sky130hd sequencer base]
    file mkdir [file join $work logs {*}$base] [file join $work reports {*}$base] [file join $work timing]
    file copy $cases/$route [file join $work logs {*}$base 5_2_route.log]
    file copy $cases/$drc [file join $work reports {*}$base 5_route_drc.rpt]
    foreach {target source} $files {file copy $cases/$source [file join $work timing $target]}
    return $work
}

set timing_files {slow.rpt flow_timing_slow.rpt fast.rpt flow_timing_fast.rpt design.rpt flow_design.rpt}
lassign [attempt {flowreport::summary [lay_out known flow_drc_three.rpt flow_route_three.txt $timing_files]}] status summary
expect "run with three markers and one antenna net" {$status eq "ok" && [dict get $summary violations] == 4
    && [dict get $summary setup_slack_ns] == 8.8732 && [dict get $summary hold_slack_ns] == 0.1646
    && [dict get $summary cells] == 262}
lassign [attempt {flowreport::summary [lay_out clean flow_drc_empty.rpt flow_route_clean.txt $timing_files]}] status summary
expect "clean run" {$status eq "ok" && [dict get $summary violations] == 0}
lassign [attempt {flowreport::summary [lay_out no_fast flow_drc_empty.rpt flow_route_clean.txt \
    {slow.rpt flow_timing_slow.rpt design.rpt flow_design.rpt}]}] status summary
expect "run without the fast report fails" {$status eq "failed"}
lassign [attempt {flowreport::summary [lay_out no_design flow_drc_empty.rpt flow_route_clean.txt \
    {slow.rpt flow_timing_slow.rpt fast.rpt flow_timing_fast.rpt}]}] status summary
expect "run without the design report fails" {$status eq "failed"}
lassign [attempt {flowreport::summary [lay_out garbled flow_drc_empty.rpt flow_route_clean.txt \
    {slow.rpt flow_timing_slow.rpt fast.rpt flow_timing_error.rpt design.rpt flow_design.rpt}]}] status summary
expect "run with a garbled fast report fails" {$status eq "failed"}

puts "flow_reports: $passed passed, $failed failed"
exit [expr {$failed > 0}]
