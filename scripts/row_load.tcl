# Copies the reference cell netlist as the RWL and RWWL load of several columns: every device
# gets m=copies, and mult=copies so that its mismatch is that of the sum of the copies.
lassign $argv source target

set in [open $source]
set text [read $in]
close $in

if {![regsub {\.subckt refcell ([^\n]*)\n} $text ".subckt refcell_row_load \\1 copies=15\n" text]} {
    puts stderr "row_load: no refcell subcircuit in $source"
    exit 1
}
set devices [regsub -all {\mmult=1\M} $text "mult=\{copies\}" text]
set copies [regsub -all {(\s)m=1\M} $text "\\1m=\{copies\}" text]
if {$devices == 0 || $devices != $copies} {
    puts stderr "row_load: $devices mult and $copies m entries in $source"
    exit 1
}

set fh [open $target w]
puts $fh "* Written by scripts/row_load.tcl from $source: the bench load of other columns' reference cells"
puts -nonewline $fh $text
close $fh
