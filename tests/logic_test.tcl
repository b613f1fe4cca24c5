# Tests of the logic bench's figures, and of its runs on a good and a broken parameter file.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/logic.tcl

source [file join $root tests expect.tcl]

proc read_case {name} {
    set fh [open [file join tests cases $name]]
    set text [read $fh]
    close $fh
    return $text
}

proc try_figure {case name} {
    if {[catch {logic::figure [read_case $case] $name} value]} {return error}
    return $value
}

# FIGURES
expect "failures read as 37" {[try_figure logic_known.txt failures] == 37}
expect "unknown_outputs read as 4" {[try_figure logic_known.txt unknown_outputs] == 4}
expect "missing failures line fails" {[try_figure logic_missing.txt failures] eq "error"}
expect "missing unknown_outputs line fails" {[try_figure logic_missing.txt unknown_outputs] eq "error"}
expect "negative count fails" {[try_figure logic_garbled.txt failures] eq "error"}
expect "non-numeric count fails" {[try_figure logic_garbled.txt unknown_outputs] eq "error"}
expect "two failures lines fail" {[try_figure logic_twice.txt failures] eq "error"}
expect "two unknown_outputs lines fail" {[try_figure logic_twice.txt unknown_outputs] eq "error"}
expect "reset_idle_errors read as 9" {[try_figure logic_known.txt reset_idle_errors] == 9}
expect "fractional reset_idle_errors fails" {[try_figure logic_garbled.txt reset_idle_errors] eq "error"}
expect "two reset_idle_errors lines fail" {[try_figure logic_twice.txt reset_idle_errors] eq "error"}

# RESET FIGURES
proc try_reset {case} {
    if {[catch {logic::reset_errors [logic::reset_figures [read_case $case]]} value]} {return error}
    return $value
}
expect "reset errors sum 4 unknown and 9 away from idle" {[try_reset logic_known.txt] == 13}
expect "reset output without reset_idle_errors fails" {[try_reset logic_reset_partial.txt] eq "error"}
expect "reset output without either figure fails" {[try_reset logic_missing.txt] eq "error"}
expect "garbled reset output fails" {[try_reset logic_garbled.txt] eq "error"}

# RESET TEST
# On the sequencer, on a copy with the phase register left out of its reset, and on a copy
# that never takes start, which must stop the test.
set scratch [file join $root build tests logic reset]
file delete -force $scratch
file mkdir [file join $scratch phase_not_reset rtl]
file copy rtl/wlpt_sequencer.sv [file join $scratch phase_not_reset rtl]
set patched [expr {![catch {exec patch -d [file join $scratch phase_not_reset] -p1 \
    -i [file join $root tests faults phase_not_reset.patch] 2>@1}]}]
expect "the phase fault applies to the sequencer" {$patched}

set fh [open rtl/wlpt_sequencer.sv]
set text [read $fh]
close $fh
set dead [string map {"assign accept     = start" "assign accept     = 1'b0 &&"} $text]
set fh [open [file join $scratch never_starts.sv] w]
puts -nonewline $fh $dead
close $fh

proc try_reset_test {name sources} {
    global scratch
    if {[catch {logic::reset_test [file join $scratch $name] $sources} figures]} {return error}
    return $figures
}
set figures [try_reset_test good {rtl/wlpt_sequencer.sv}]
expect "the sequencer stays idle after every reset" {$figures ne "error"
    && [dict get $figures unknown_outputs] == 0 && [dict get $figures reset_idle_errors] == 0}
set figures [try_reset_test phase [list [file join $scratch phase_not_reset rtl wlpt_sequencer.sv]]]
expect "a phase left out of the reset runs on after it" {$figures ne "error"
    && [dict get $figures unknown_outputs] == 0 && [dict get $figures reset_idle_errors] >= 4}
expect "a sequencer that never starts stops the test" {$dead ne $text
    && [try_reset_test dead [list [file join $scratch never_starts.sv]]] eq "error"}
expect "a missing source stops the test" {[try_reset_test absent {rtl/absent.sv}] eq "error"}

# GATE-LEVEL MODELS
set saved $env(PDK_ROOT)
unset env(PDK_ROOT)
expect "cell models without PDK_ROOT fail" {[catch {logic::cell_models}]}
set env(PDK_ROOT) [file join $scratch no_kit]
expect "cell models missing from the kit fail" {[catch {logic::cell_models}]}
set env(PDK_ROOT) $saved
expect "cell models with FUNCTIONAL and UNIT_DELAY" {![catch {logic::cell_models} models]
    && [llength [lindex $models 0]] == 2 && [lindex $models 1] eq {FUNCTIONAL UNIT_DELAY=#1}}

# RUNS
# The hand-written parameter file steps the bitline to about 0.68 V in 12 pulses, between the
# healthy trip (0.45 V) and an open pull-up's (0.75 V), so the bench must pass.
proc run {params} {
    set dir [file join [pwd] build tests logic [file rootname [file tail $params]]]
    file delete -force $dir
    set status [catch {exec env SIGNOFF_DIR=$dir tclsh benches/logic.tcl $params 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set figures $name $value}
    }
    return [list $status $figures]
}

lassign [run tests/cases/model_params_hand.txt] status figures
expect "good parameters run" {$status == 0}
expect "good parameters give no failure" {$status == 0 && [dict get $figures failures] == 0}
expect "good parameters give no unknown output" {$status == 0 && [dict get $figures unknown_outputs] == 0}
expect "good parameters give no idle error after reset" {$status == 0 && [dict get $figures reset_idle_errors] == 0}

lassign [run tests/cases/model_params_garbled.txt] status figures
expect "a parameter file that the model rejects fails the bench" {$status != 0 && ![dict exists $figures failures]}

lassign [run tests/cases/model_params_absent.txt] status figures
expect "a missing parameter file fails the bench" {$status != 0}

puts "logic: $passed passed, $failed failed"
exit [expr {$failed > 0}]
