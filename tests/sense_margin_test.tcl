# Runs the sense margin search on comparators of known offset and on broken ones.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# CASES
# Failing split of each read and the node split at that point, in mV; empty: no figure may be
# printed. The comparator's offset is given per read, so read 0 fails at a split equal to it and
# read 1 at its negative, and the nodes see a third. Eight halvings of m over 0.2 to 4.0 leave a
# step of 13.4 mV of split in the first read and 10.4 mV in the second, and the search reports the
# middle of its last step. A read that never fails reports the lowest split it passed at (m of
# 3.985 in never, where BLB falls 0.9 V times m).
set splits {
    plus    {30 -55}
    never   {-2686.64 -55}
    minus   {-50 20}
    stuck   {{} {}}
    slow    {{} {}}
    missing {{} {}}
    short   {{} {}}
}

source [file join $root tests known_answer.tcl]
set failed 0
foreach {read figure tolerance scale} {0 fail0_mv 7 1 1 fail1_mv 7 1 0 node0_mv 2.4 3 1 node1_mv 2.4 3} {
    set cases {}
    foreach {name expected} $splits {
        set value [lindex $expected $read]
        if {$value ne ""} {set value [expr {$value/double($scale)}]}
        lappend cases $name $value
    }
    incr failed [known_answer "sense_margin $figure" tests/cases/sense_margin_%s.sp $figure $tolerance $cases 1]
}

# A deck without BLB stops ngspice with an error, so only its output is judged.
incr failed [known_answer "sense_margin renamed" tests/cases/sense_margin_%s.sp fail0_mv 0 {renamed {}} 0]
exit [expr {$failed > 0}]
