# Writes the PWL stimulus of a macro testbench: tclsh scripts/stimulus.tcl march|screen FILE
source [file join [file dirname [info script]] cycles.tcl]

lassign $argv schedule target
switch -- $schedule {
    march  {set list [cycles::march]}
    screen {set list [cycles::screen 5 [cycles::code 1.80]]}
    default {puts stderr "stimulus: unknown schedule $schedule"; exit 1}
}
file mkdir [file dirname $target]
set fh [open $target w]
puts $fh "* Written by scripts/stimulus.tcl ($schedule): [llength $list] cycles, ends at [format %.4g [expr {[cycles::length $list] * 1e9}]] ns"
cycles::stimulus $list $fh
puts $fh ".csparam stim_end = [format %.4e [cycles::length $list]]"
close $fh
