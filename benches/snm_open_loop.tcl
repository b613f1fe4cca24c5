# Copies the bitcell netlist with its feedback loop opened for the read SNM bench: the
# Q-side inverter takes its gates from port QBIN, the QB-side inverter from port QIN,
# and both storage nodes become ports. Every device keeps its own line and mismatch.
lassign $argv source target
if {$source eq "" || $target eq ""} {
    puts stderr "usage: tclsh snm_open_loop.tcl BITCELL_NETLIST TARGET"
    exit 1
}

set in [open $source]
set lines [split [read $in] "\n"]
close $in

set out {}
set opened 0
set header 0
foreach line $lines {
    if {[regexp {^\.subckt bitcell (.*)$} $line -> ports]} {
        lappend out ".subckt bitcell_snm $ports Q QB QIN QBIN"
        incr header
        continue
    }
    if {[regexp -nocase {^(X\S+) (Q|QB) (Q|QB) (.*)$} $line -> device drain gate rest]
            && $drain ne $gate} {
        set gate [expr {$gate eq "QB" ? "QBIN" : "QIN"}]
        lappend out "$device $drain $gate $rest"
        incr opened
        continue
    }
    lappend out $line
}

# Two pull-ups and two pull-downs, nothing else
if {$header != 1 || $opened != 4} {
    puts stderr "snm_open_loop: found $header bitcell subcircuits and $opened inverter devices in $source"
    exit 1
}
set fh [open $target w]
puts $fh "* Written by benches/snm_open_loop.tcl from $source: a bench fixture, not a product cell"
puts -nonewline $fh [join $out "\n"]
close $fh
