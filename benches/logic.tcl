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
# Compiles the sources into DIR/NAME.vvp and runs it in DIR; returns its output. parameters
# go to the top module, macros are defines for every source. A failed compile or run is an error.
proc logic::simulate {dir name sources parameters {macros {}}} {
    variable root
    file mkdir $dir
    set image [file join $dir $name.vvp]
    set command [list iverilog -g2012 -s $name -o $image]
    foreach parameter $parameters {lappend command -P$name.$parameter}
    foreach macro $macros {lappend command -D$macro}
    foreach source $sources {lappend command [file join $root $source]}
    if {[catch {exec {*}$command 2>@1} log]} {
        error "$name does not compile:\n$log"
    }
    set here [pwd]
    cd $dir
    set status [catch {exec vvp -n $image 2>@1} log]
    cd $here
    set fh [open [file join $dir $name.log] w]
    puts $fh $log
    close $fh
    if {$status} {error "$name failed in Icarus:\n$log"}
    return $log
}

# RESET TEST
# Runs benches/logic_reset.sv on the sequencer's sources in DIR; returns the dict of its two
# figures, unknown_outputs and reset_idle_errors.
proc logic::reset_test {dir sources {macros {}}} {
    set log [simulate $dir logic_reset [concat $sources benches/logic_reset.sv] {} $macros]
    return [reset_figures $log]
}

proc logic::reset_figures {text} {
    set result [dict create]
    foreach name {unknown_outputs reset_idle_errors} {
        dict set result $name [figure $text $name]
    }
    return $result
}

# Output bits unknown after reset, and bits away from their idle value after release.
proc logic::reset_errors {figures} {
    return [expr {[dict get $figures unknown_outputs] + [dict get $figures reset_idle_errors]}]
}

# GATE-LEVEL MODELS
# The kit's sky130_fd_sc_hd Verilog models for a netlist of the flow. FUNCTIONAL takes the
# models without specify blocks, since the bench checks values, not timing. UNIT_DELAY gives
# every flip-flop a clock-to-Q of 1 ns, because the models' gates have no delay and the
# clock tree's buffers would otherwise let a flop see its neighbour's new value on the same edge.
proc logic::cell_models {} {
    global env
    if {![info exists env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    set folder [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set files [list [file join $folder primitives.v] [file join $folder sky130_fd_sc_hd.v]]
    foreach path $files {
        if {![file readable $path]} {error "no cell models $path"}
    }
    return [list $files [list FUNCTIONAL UNIT_DELAY=#1]]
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
    if {[catch {simulate $dir logic_bench \
            [list $sequencer rtl/column_model.sv rtl/macro_model.sv benches/logic_bench.sv] \
            [list CODE=$code]} bench_log]} {
        fail $bench_log
    }
    if {[catch {figure $bench_log failures} failures]} {fail "logic_bench: $failures"}
    if {[catch {reset_test $dir [list $sequencer]} reset]} {fail "logic_reset: $reset"}

    foreach line [split $bench_log \n] {
        if {[string match FAILED* $line]} {puts $line}
    }
    puts "code = $code"
    puts "failures = $failures"
    puts "unknown_outputs = [dict get $reset unknown_outputs]"
    puts "reset_idle_errors = [dict get $reset reset_idle_errors]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    logic::main $argv
}
