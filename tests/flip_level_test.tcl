# Runs the flip level measurement on cells of known behaviour and on broken ones.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# CASES
# name and expected bitline level in V; empty: no figure may be printed. The ramp falls
# 1.8 mV a time step and the crossing is interpolated, so 3 mV is ample.
set cases {
    high      1.15
    low       0.40
    stuck     {}
    unwritten {}
    twice     1.20
    missing   {}
}

set passed 0
set failed 0
foreach {name expected} $cases {
    set deck tests/cases/flip_level_$name.sp
    set figure {}
    if {[file exists $deck]} {
        catch {exec ngspice -b $deck 2>@1} log
        regexp -line {^flip_level_v = (\S+)} $log -> figure
    } else {
        set figure error
    }
    if {$expected eq ""} {
        set good [expr {$figure eq ""}]
    } else {
        set good [expr {[string is double -strict $figure] && abs($figure - $expected) <= 0.003}]
    }
    if {$good} {incr passed} else {incr failed; puts "FAILED: $name gave '$figure'"}
}
puts "flip_level: $passed passed, $failed failed"
exit [expr {$failed > 0}]
