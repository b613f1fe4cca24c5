# Runs the read SNM measurement on known butterflies and on broken ones.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

proc run_case {name} {
    set deck tests/cases/snm_$name.sp
    if {![file exists $deck]} {
        return [list missing_deck {} {}]
    }
    catch {exec ngspice -b $deck 2>@1} log
    set figure {}
    set lobes {}
    regexp -line {^read_snm_mv = (\S+)} $log -> figure
    regexp -line {^snm lobe squares mV: (\S+) (\S+)} $log -> first second
    if {[info exists first]} {
        set lobes [list $first $second]
    }
    return [list ok $figure $lobes]
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# CASES
# name, expected figure in mV (empty: no figure may be printed), expected lobes in print order
set cases {
    square  900 {900 900}
    low_q   600 {600 1000}
    low_qb  600 {1000 600}
    stuck   {}  {}
    buffer  {}  {}
    missing {}  {}
}

set passed 0
set failed 0
foreach {name expected lobes} $cases {
    lassign [run_case $name] status figure found
    set good [expr {$status eq "ok"}]
    if {$expected eq ""} {
        if {$figure ne ""} {
            set good 0
        }
    } else {
        if {![near $figure $expected 10]} {
            set good 0
        }
        foreach want $lobes got $found {
            if {![near $got $want 10]} {
                set good 0
            }
        }
    }
    if {$good} {
        incr passed
        puts "PASS snm_$name"
    } else {
        incr failed
        puts "FAIL snm_$name: status $status, figure '$figure', lobes '$found'"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
