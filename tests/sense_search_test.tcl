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

source [file join $root tests known_answer.tcl]
exit [expr {[known_answer sense_search tests/cases/sense_offset_%s.sp offset_mv 0.8 $cases 1] > 0}]
