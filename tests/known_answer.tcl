# Runs known-answer decks of tests/cases and prints the plain tally line.
# cases: deck name and expected figure; an empty figure means that none may be printed. With
# exit_must_pass, a deck that exits non-zero counts as an error; without it the deck's own
# exit status is not judged, only what it prints.
proc known_answer {label pattern figure tolerance cases exit_must_pass} {
    set passed 0
    set failed 0
    foreach {name expected} $cases {
        set deck [format $pattern $name]
        set value {}
        if {![file exists $deck]} {
            set value error
        } elseif {[catch {exec ngspice -b $deck 2>@1} log] && $exit_must_pass} {
            set value error
        } else {
            regexp -line "^$figure = (\\S+)" $log -> value
        }
        if {$expected eq ""} {
            set good [expr {$value eq ""}]
        } else {
            set good [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
        }
        if {$good} {incr passed} else {incr failed; puts "FAILED: $name gave '$value'"}
    }
    puts "$label: $passed passed, $failed failed"
    return $failed
}
