set root [file dirname [file dirname [file normalize [info script]]]]
set failed 0

foreach deck [lsort [glob -directory [file join $root tests] steps_*.sp screen_*.sp defect_*.sp]] {
    set name [file rootname [file tail $deck]]
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        puts "$name: FAILED"
        puts [join [lsearch -all -inline -regexp [split $output "\n"] {checks failed|not voided|gave}] "\n"]
        incr failed
    } else {
        puts "$name: passed"
    }
}

exit [expr {$failed > 0}]
