# Runs the column bench's read check on known outputs and bitline splits, and on a read that
# falls after the waveform ends.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests known_answer.tcl]

# CASES
# name and expected figure; empty: no figure may be printed
set errors {
    good        0
    swapped     2
    stuck       1
    middle      2
    wrongway    0
    missing     {}
}
set splits {
    good        200
    wrongway    -100
    smallfirst  150
    smallsecond 150
    missing     {}
}

set failed [known_answer column_read_errors tests/cases/column_read_%s.sp errors 0 $errors 0]
incr failed [known_answer column_read_split tests/cases/column_read_%s.sp split_mv 1 $splits 0]
exit [expr {$failed > 0}]
