# Runs the sense bench's margin search on behavioural latches of known offset and on broken ones.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# CASES
# Each read moves its low bitline by 400 mV, so the margin is 400 mV less the offset (less the
# dead band in the slow case). The failing end of the last bracket is reported, and the bracket
# is 3.65 mV of split wide after eight steps, so the figure lies up to 3.65 mV above the true
# margin; the expected values are the middle of that span. Empty: no figure may be printed.
# A deck whose search never runs ends with ngspice's error status, so only the printout is judged.
set read0 {
    plus17    384.8
    minus33   434.8
    slow      334.8
    stuck     {}
    wrongway  {}
    missing   {}
    garbled   {}
}
set read1 {
    plus17    434.8
    minus33   384.8
    slow      384.8
    stuck     {}
    wrongway  {}
    missing   {}
    garbled   {}
}

source [file join $root tests known_answer.tcl]
set failed [known_answer sense_search_read0 tests/cases/sense_margin_%s.sp margin0_mv 1.9 $read0 0]
incr failed [known_answer sense_search_read1 tests/cases/sense_margin_%s.sp margin1_mv 1.9 $read1 0]
exit [expr {$failed > 0}]
