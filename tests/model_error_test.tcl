# Runs the model bench's level comparison on short level lists with known answers.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/model/model_lib.tcl
set model::codes 3

proc levels_of {name} {
    set fh [open tests/cases/model_levels_$name.txt]
    set text [read $fh]
    close $fh
    return [model::levels $text]
}

# CASES
# name, expected error in mV, bitline and code; an empty error means the comparison must fail.
set cases {
    reference 0  a 0
    worst_a   12 a 2
    worst_b   17 b 3
    missing   {} {} {}
    garbled   {} {} {}
}

set passed 0
set failed 0
foreach {name error side code} $cases {
    set status [catch {
        lassign [model::bl_error [levels_of $name] [levels_of reference]] figure where
    } message]
    if {$error eq ""} {
        set good $status
        set result "'$message'"
    } else {
        set good [expr {!$status && abs($figure - $error) < 1e-6 && ($error == 0 || $where eq [list $side $code])}]
        set result [expr {$status ? "'$message'" : "$figure mV at $where"}]
    }
    if {$good} {incr passed} else {incr failed; puts "FAILED: $name gave $result"}
}

# Both orders give the same answer.
lassign [model::bl_error [levels_of reference] [levels_of worst_b]] figure where
if {abs($figure - 17) < 1e-6 && $where eq {b 3}} {incr passed} else {incr failed; puts "FAILED: swapped worst_b gave $figure mV at $where"}

puts "model_error: $passed passed, $failed failed"
exit [expr {$failed > 0}]
