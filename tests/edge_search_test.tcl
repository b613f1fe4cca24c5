# Runs the capture-edge search on flops of known setup and hold and on broken ones.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# CASES
# name and expected data edge less CLK edge in ps; empty: no figure may be printed. The search
# resolves 3 ns in 10 halvings, so a found edge lies within 3 ps of the true one.
set cases {
    setup_300p      -300
    hold_minus120p  -120
    hold_plus450p   450
    stuck           {}
    always          {}
    late            {}
    noprobe         {}
}

source [file join $root tests known_answer.tcl]
exit [expr {[known_answer edge_search tests/cases/edge_%s.sp edge_ps 3 $cases 1] > 0}]
