# Runs the column model in Icarus with the steps stimulus on a constant Iref table, where each
# pulse steps the bitline by Iref*tpw/(CBL + CT) = 100 mV, through write, read and stress
# cycles, and on broken parameter files.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/model/model_lib.tcl

set scratch [file join $root build tests model_icarus]
file mkdir $scratch
set binary [file join $scratch column_model_tb.vvp]
exec iverilog -g2012 -o $binary benches/model/column_model_tb.sv rtl/column_model.sv 2>@1

proc run_model {params} {
    global scratch binary
    file copy -force $params [file join $scratch model_params.txt]
    if {[catch {exec sh -c "cd '$scratch' && vvp -n '$binary'" 2>@1} output]} {return ""}
    return $output
}

set passed 0
set failed 0

# CONSTANT IREF
set output [run_model tests/cases/model_params_constant.txt]
if {[catch {model::levels $output} levels]} {
    incr failed
    puts "FAILED: constant gave no levels: $levels"
} else {
    set worst 0
    foreach side {a b} {
        for {set code 0} {$code <= 10} {incr code} {
            set expected [expr {1.8 - 0.1 * $code}]
            set worst [expr {max($worst, abs([lindex [dict get $levels $side] $code] - $expected))}]
        }
    }
    if {$worst < 1e-5} {incr passed} else {incr failed; puts "FAILED: constant is $worst V off"}
}

# OPERATIONS
# A weak cell flips on either side at a level between vflip and vh, and a healthy cell holds.
set operations [file join $scratch column_model_ops_tb.vvp]
file copy -force tests/cases/model_params_constant.txt [file join $scratch model_params.txt]
if {[catch {exec iverilog -g2012 -o $operations tests/cases/column_model_ops_tb.sv rtl/column_model.sv 2>@1} output]
    || [catch {exec sh -c "cd '$scratch' && vvp -n '$operations'" 2>@1} output]
    || ![regexp -line {^errors = 0$} $output]} {
    incr failed
    puts "FAILED: operations: $output"
} else {
    incr passed
}

# BROKEN FILES
foreach name {unknown unparsed missing} {
    if {[run_model tests/cases/model_params_$name.txt] eq ""} {incr passed} else {incr failed; puts "FAILED: $name ran"}
}

puts "model_icarus: $passed passed, $failed failed"
exit [expr {$failed > 0}]
