# Runs the sequencer's self-checking bench around the column model, and its reset test, in Icarus.
# usage: tclsh benches/logic.tcl [PARAMS]
# Without PARAMS, benches/model_params.tcl runs the block simulations at signoff's corner and
# writes the model's parameter file; with it, that file is used as it is.

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc logic::fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# FIGURES
# The one line "NAME = N" of a simulation's output, N a whole number. No line, two lines or
# anything else after the sign is an error.
proc logic::figure {text name} {
    set lines [regexp -all -inline -line "^$name =.*$" $text]
    if {[llength $lines] == 0} {error "no $name line"}
    if {[llength $lines] > 1} {error "[llength $lines] $name lines"}
    if {![regexp "^$name = (\\d+)\\s*$" [lindex $lines 0] -> value]} {
        error "garbled line '[lindex $lines 0]'"
    }
    return [scan $value %d]
}

# ICARUS
# Compiles the sources into DIR/NAME.vvp and runs it in DIR; returns its output.
proc logic::simulate {dir name sources defines} {
    variable root
    set image [file join $dir $name.vvp]
    set command [list iverilog -g2012 -s $name -o $image]
    foreach define $defines {lappend command -P$name.$define}
    foreach source $sources {lappend command [file join $root $source]}
    if {[catch {exec {*}$command 2>@1} log]} {
        fail "$name does not compile:\n$log"
    }
    set here [pwd]
    cd $dir
    set status [catch {exec vvp -n $image 2>@1} log]
    cd $here
    set fh [open [file join $dir $name.log] w]
    puts $fh $log
    close $fh
    if {$status} {fail "$name failed in Icarus:\n$log"}
    return $log
}

proc logic::main {argv} {
    variable root
    if {[llength $argv] > 1} {fail "usage: tclsh benches/logic.tcl \[PARAMS\]"}
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join $root build logic]
    }
    file mkdir $dir
    set dir [file normalize $dir]

    # MODEL PARAMETERS
    # column_model reads model_params.txt from the directory that it runs in.
    set params [file join $dir model_params.txt]
    if {[llength $argv] == 1} {
        set source [file normalize [lindex $argv 0]]
        if {![file readable $source]} {fail "no parameter file $source"}
        if {$source ne $params} {file copy -force $source $params}
    } else {
        file delete $params
        set ::env(SIGNOFF_DIR) $dir
        if {[catch {exec tclsh [file join $root benches model_params.tcl] 2>@1} log]} {
            fail "the model's block simulations failed:\n$log"
        }
        set fh [open [file join $dir model_params.log] w]
        puts $fh $log
        close $fh
        if {![file readable $params]} {fail "benches/model_params.tcl wrote no $params"}
    }

    # SCREENING CODE
    source [file join $root scripts cycles.tcl]
    set code [cycles::code 1.80]

    set sequencer rtl/wlpt_sequencer.sv
    set bench_log [simulate $dir logic_bench \
        [list $sequencer rtl/column_model.sv rtl/macro_model.sv benches/logic_bench.sv] [list CODE=$code]]
    set reset_log [simulate $dir logic_reset [list $sequencer benches/logic_reset.sv] {}]

    if {[catch {figure $bench_log failures} failures]} {fail "logic_bench: $failures"}
    if {[catch {figure $reset_log unknown_outputs} unknown]} {fail "logic_reset: $unknown"}
    foreach line [split $bench_log \n] {
        if {[string match FAILED* $line]} {puts $line}
    }
    puts "code = $code"
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    logic::main $argv
}
