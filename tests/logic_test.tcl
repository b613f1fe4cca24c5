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

lassign [run tests/cases/model_params_garbled.txt] status figures
expect "a parameter file that the model rejects fails the bench" {$status != 0 && ![dict exists $figures failures]}

lassign [run tests/cases/model_params_absent.txt] status figures
expect "a missing parameter file fails the bench" {$status != 0}

puts "logic: $passed passed, $failed failed"
exit [expr {$failed > 0}]
