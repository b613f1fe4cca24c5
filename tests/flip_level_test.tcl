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

source [file join $root tests known_answer.tcl]
exit [expr {[known_answer flip_level tests/cases/flip_level_%s.sp flip_level_v 0.003 $cases 0] > 0}]
