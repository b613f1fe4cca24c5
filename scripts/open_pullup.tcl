# Copies the bitcell netlist as a defective cell: the named pull-up gets its source through
# a resistor ROPEN (parameter ropen) instead of straight from VDD.
lassign $argv source target name device

set in [open $source]
set text [read $in]
close $in

set out {}
set found 0
set lines [split $text "\n"]
for {set i 0} {$i < [llength $lines]} {incr i} {
    set line [lindex $lines $i]
    if {[regexp {^\.subckt bitcell (.*)$} $line -> ports]} {
        lappend out ".subckt $name $ports ropen=500k"
        continue
    }
    if {[regexp -nocase "^X$device (\\S+) (\\S+) VDD (.*)$" $line -> drain gate rest]} {
        lappend out "X$device $drain $gate VOPEN $rest"
        incr found
        continue
    }
    if {[regexp {^\.ends} $line] && $found == 1} {
        lappend out "ROPEN VOPEN VDD r=\{ropen\}"
    }
    lappend out $line
}
if {$found != 1} {
    puts stderr "open_pullup: found $found instances of $device in $source"
    exit 1
}
set fh [open $target w]
puts $fh "* Written by scripts/open_pullup.tcl from $source: a bench defect, not a product cell"
puts -nonewline $fh [join $out "\n"]
close $fh
