# Writes the PWL stimulus of a macro testbench: tclsh scripts/stimulus.tcl SCHEDULE FILE
source [file join [file dirname [info script]] cycles.tcl]

lassign $argv schedule target
if {[catch {cycles::schedule $schedule} list]} {
    puts stderr "stimulus: $list"
    exit 1
}
file mkdir [file dirname $target]
set fh [open $target w]
puts $fh "* Written by scripts/stimulus.tcl ($schedule): [llength $list] cycles, ends at [format %.4g [expr {[cycles::length $list] * 1e9}]] ns"
cycles::stimulus $list $fh
puts $fh ".csparam stim_end = [format %.4e [cycles::length $list]]"
close $fh
