# Runs the sense amplifier's offset search on comparators of known offset and on broken ones.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# CASES
# name and expected offset in mV; empty: no figure may be printed. The search resolves
# 200 mV in 8 halvings, so a found offset lies within 0.8 mV of the true one.
set cases {
    plus17   17
    minus33  -33
    stuck    {}
    slow     {}
}

set passed 0
set failed 0
foreach {name expected} $cases {
    set deck tests/cases/sense_offset_$name.sp
    set figure {}
    if {[file exists $deck] && ![catch {exec ngspice -b $deck 2>@1} log]} {
        regexp -line {^offset_mv = (\S+)} $log -> figure
    } else {
        set figure error
    }
    if {$expected eq ""} {
        set good [expr {$figure eq ""}]
    } else {
        set good [expr {[string is double -strict $figure] && abs($figure - $expected) <= 0.8}]
    }
    if {$good} {incr passed} else {incr failed; puts "FAILED: $name gave '$figure'"}
}
puts "sense_search: $passed passed, $failed failed"
exit [expr {$failed > 0}]
