namespace eval flowreport {}

# FIGURE FILES
# One "name = number" a line, each of the names given exactly once and nothing else.
proc flowreport::figures {path names} {
    if {![file readable $path]} {error "no report $path"}
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set result [dict create]
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path: unreadable line '$line'"
        }
        if {$name ni $names} {error "$path: unknown figure $name"}
        if {[dict exists $result $name]} {error "$path: $name given twice"}
        if {![string is double -strict $value] || abs($value) > 1e6} {
            error "$path: $name is '$value', not a usable number"
        }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} {error "$path: no $name"}
    }
    return $result
}

# WORST OF THE CORNERS
# corners: list of {corner path}. Returns the least setup and hold slack and the corner of each.
proc flowreport::worst_slacks {corners} {
    if {[llength $corners] == 0} {error "no corner to judge"}
    set worst [dict create]
    foreach item $corners {
        lassign $item corner path
        set figures [figures $path {setup_slack_ns hold_slack_ns}]
        foreach name {setup_slack_ns hold_slack_ns} {
            set value [dict get $figures $name]
            if {![dict exists $worst $name] || $value < [dict get $worst $name]} {
                dict set worst $name $value
                dict set worst ${name}_corner $corner
            }
        }
    }
    return $worst
}

# DETAILED ROUTING
# The marker file lists each marker as a "violation type:" line and indented detail lines.
# Its count must match the router's last summary in the route log, so an empty file is
# trusted only when the router said 0.
proc flowreport::drc_markers {report log} {
    if {![file readable $report]} {error "no DRC report $report"}
    set fh [open $report]
    set lines [split [read $fh] \n]
    close $fh
    set markers 0
    set boxes 0
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            if {$boxes < $markers} {error "$report: marker $markers has no bbox"}
            incr markers
        } elseif {$markers > 0 && [regexp {^\s+\S} $line]} {
            if {[regexp {^\s+bbox = } $line]} {incr boxes}
        } else {
            error "$report: unreadable line '$line'"
        }
    }
    if {$boxes != $markers} {error "$report: marker $markers has no bbox"}
    set counted [last_count $log {Number of violations = (\d+)}]
    if {$counted != $markers} {
        error "$report holds $markers markers, the route log says $counted"
    }
    return $markers
}

# Nets that the route's final antenna check flagged.
proc flowreport::antenna_nets {log} {
    return [last_count $log {ANT-0002\] Found (\d+) net violations}]
}

# RUN SUMMARY
# work: the flow's WORK_HOME, with the timing script's reports under timing/.
proc flowreport::summary {work} {
    set logs [file join $work logs sky130hd sequencer base]
    set reports [file join $work reports sky130hd sequencer base]
    set timing [file join $work timing]
    set route_log [file join $logs 5_2_route.log]
    set markers [drc_markers [file join $reports 5_route_drc.rpt] $route_log]
    set antennas [antenna_nets $route_log]
    set result [worst_slacks [list [list slow [file join $timing slow.rpt]] [list fast [file join $timing fast.rpt]]]]
    dict set result markers $markers
    dict set result antennas $antennas
    dict set result violations [expr {$markers + $antennas}]
    set size [figures [file join $timing design.rpt] {cells cell_area_um2 core_width_um core_height_um}]
    return [dict merge $result $size]
}

proc flowreport::last_count {log pattern} {
    if {![file readable $log]} {error "no log $log"}
    set fh [open $log]
    set text [read $fh]
    close $fh
    set counts [regexp -all -inline -line -- $pattern $text]
    if {[llength $counts] == 0} {error "$log: no line matching '$pattern'"}
    return [lindex $counts end]
}
