# Runs the march and screen checker on synthetic DOUT waveforms with known answers.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source scripts/cycles.tcl

set vdd 1.8
set scratch [file join [pwd] build tests march_check]
file mkdir $scratch

# SYNTHETIC WAVEFORMS
# Each DOUT ramps over 0.2 ns to the value read, starting a set delay after the CLK edge.
# overrides: list of {cycle bit kind value}; kind is delay (ns), wrong (read returns the
# inverse), stale (a read returns the data of the write just before it, if the cycle before
# is a write), glitch (a 0.3 ns pulse to the other rail in that cycle) or half (the read
# settles at half the supply). A word never written reads 1.
proc synthesize {schedule overrides path} {
    global vdd
    set period $cycles::period
    foreach item $overrides {
        lassign $item cycle bit kind value
        set override($cycle,$bit,$kind) $value
    }
    for {set bit 0} {$bit < 16} {incr bit} {
        set level($bit) 0
        set wave($bit) [list 0 0]
    }
    set clk [list 0 0]
    set index 0
    set ref 0
    set previous {idle 0 0}
    foreach cycle $schedule {
        lassign $cycle op addr data
        set edge [cycles::edge_time $index]
        lappend clk $edge 0 [expr {$edge + 1e-10}] $vdd [expr {$edge + $period / 2}] $vdd [expr {$edge + $period / 2 + 1e-10}] 0
        for {set bit 0} {$bit < 16} {incr bit} {
            if {$op eq "read"} {
                set value [expr {[info exists memory($addr)] ? ($memory($addr) >> $bit) & 1 : 1}]
                if {[info exists override($index,$bit,wrong)]} {set value [expr {1 - $value}]}
                if {[info exists override($index,$bit,stale)] && [lindex $previous 0] eq "write"} {
                    set value [expr {([lindex $previous 2] >> $bit) & 1}]
                }
                set delay 1.3e-9
                if {[info exists override($index,$bit,delay)]} {set delay [expr {$override($index,$bit,delay) * 1e-9}]}
                set start [expr {$edge + $delay}]
                if {[info exists override($index,$bit,half)]} {set value 0.5}
                lappend wave($bit) $start [expr {$level($bit) * $vdd}] [expr {$start + 2e-10}] [expr {$value * $vdd}]
                set level($bit) $value
            } elseif {[info exists override($index,$bit,glitch)]} {
                set start [expr {$edge + 2e-9}]
                set held [expr {$level($bit) * $vdd}]
                set other [expr {(1 - $level($bit)) * $vdd}]
                lappend wave($bit) $start $held [expr {$start + 1e-10}] $other [expr {$start + 4e-10}] $other [expr {$start + 5e-10}] $held
            }
        }
        if {$op eq "write"} {set memory($addr) $data}
        set previous $cycle
        incr index
    }
    set stop [expr {[cycles::edge_time $index] + 1e-9}]
    set times {}
    foreach {t v} $clk {lappend times $t}
    foreach bit [array names wave] {foreach {t v} $wave($bit) {lappend times $t}}
    lappend times $stop
    set times [lsort -real -unique $times]
    set fh [open $path w]
    puts $fh "time v(clk) v(vdd) [join [lmap b [lsort -integer [array names wave]] {format v(dout%d) $b}]]"
    foreach t $times {
        set row [list $t [pwl $clk $t] $vdd]
        for {set bit 0} {$bit < 16} {incr bit} {lappend row [pwl $wave($bit) $t]}
        puts $fh [join $row " "]
    }
    close $fh
}

proc pwl {points t} {
    set value [lindex $points 1]
    foreach {t0 v0} $points {
        if {$t0 <= $t} {set value $v0; set last_t $t0; set last_v $v0; continue}
        return [expr {$last_v + ($v0 - $last_v) * ($t - $last_t) / ($t0 - $last_t)}]
    }
    return $value
}

proc check {schedule path} {
    if {[catch {exec tclsh benches/march_check.tcl $schedule $path 2>@1} output]} {
        return [list failed $output]
    }
    set figures {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set figures $name $value}
    }
    return [list ok $figures]
}

source [file join $root tests expect.tcl]

# CASES
set march [cycles::march]
set first_read [lsearch -index 0 $march read]
# Bits of word 0 that read 1 change in the first read. later_read is the first later read
# that returns the inverse of the read before it, so that every bit changes.
proc expected_reads {schedule} {
    set reads {}
    set index 0
    foreach cycle $schedule {
        lassign $cycle op addr data
        if {$op eq "write"} {set memory($addr) $data}
        if {$op eq "read"} {lappend reads [list $index $memory($addr)]}
        incr index
    }
    return $reads
}
set later_read {}
set reads [expected_reads $march]
for {set i 1} {$i < [llength $reads]} {incr i} {
    lassign [lindex $reads [expr {$i - 1}]] -> before
    lassign [lindex $reads $i] index after
    if {$after == ($before ^ 0xffff)} {set later_read $index; break}
}
set write_cycle [lsearch -start $first_read -index 0 $march write]

synthesize $march {} $scratch/clean.txt
lassign [check march $scratch/clean.txt] status figures
expect "clean march passes" {$status eq "ok" && [dict get $figures errors] == 0}
# CLK crosses half supply 50 ps into its edge; DOUT reaches 90 % 180 ps into its ramp.
expect "clean march access is 1.43 ns" {$status eq "ok" && abs([dict get $figures access_ns] - 1.43) < 0.005}

synthesize $march [list [list $first_read 1 delay 2.3]] $scratch/slow_bit1.txt
lassign [check march $scratch/slow_bit1.txt] status figures
expect "a slow bit sets access" {$status eq "ok" && abs([dict get $figures access_ns] - 2.43) < 0.005}

synthesize $march [list [list $later_read 15 delay 2.3] [list $first_read 1 delay 1.8]] $scratch/slow_bit15.txt
lassign [check march $scratch/slow_bit15.txt] status figures
expect "slowest of two, later and higher bit" {$status eq "ok" && abs([dict get $figures access_ns] - 2.43) < 0.005}

synthesize $march [list [list $later_read 15 delay 1.8] [list $first_read 1 delay 2.3]] $scratch/slow_first.txt
lassign [check march $scratch/slow_first.txt] status figures
expect "slowest of two, earlier and lower bit" {$status eq "ok" && abs([dict get $figures access_ns] - 2.43) < 0.005}

synthesize $march [list [list $later_read 7 wrong 1]] $scratch/wrong.txt
lassign [check march $scratch/wrong.txt] status figures
expect "a wrong bit is one error" {$status eq "ok" && [dict get $figures errors] == 1 && [dict get $figures read_errors] == 1}

synthesize $march [list [list $write_cycle 4 glitch 1]] $scratch/glitch.txt
lassign [check march $scratch/glitch.txt] status figures
expect "a DOUT glitch in a write is one error" {$status eq "ok" && [dict get $figures errors] == 1 && [dict get $figures dout_disturbs] == 1}

# MARCH ORDER
# Every read that follows a write follows a write of the opposite data. The second phase reads
# ascending words, each read but the first returning the inverse of the read before it, and each
# write turns over all 16 cells of its word.
set opposite 0
set equal {}
set previous {}
set second_reads {}
set flips {}
set index 0
foreach cycle $march {
    lassign $cycle op addr data
    if {$op eq "write"} {
        if {[info exists stored($addr)] && $index >= 18 && $index < 50} {lappend flips [expr {$data == ($stored($addr) ^ 0xffff)}]}
        set stored($addr) $data
    }
    if {$op eq "read" && [lindex $previous 0] eq "write"} {
        if {[lindex $previous 2] == ($stored($addr) ^ 0xffff)} {incr opposite} else {lappend equal $addr}
    }
    if {$op eq "read" && $index >= 18 && $index < 50} {lappend second_reads [list $addr $stored($addr)]}
    set previous $cycle
    incr index
}
expect "every read after a write follows opposite data" {$opposite == 16 && $equal eq {}}
expect "the second phase reads ascending words" {[lmap r $second_reads {lindex $r 0}] eq {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}
set turned 1
for {set i 1} {$i < [llength $second_reads]} {incr i} {
    if {[lindex $second_reads $i 1] != ([lindex $second_reads [expr {$i - 1}] 1] ^ 0xffff)} {set turned 0}
}
expect "every read of the second phase but the first turns over all 16 outputs" {$turned}
expect "every write of the second phase turns over all 16 cells" {[llength $flips] == 16 && [lsort -unique $flips] eq {1}}

# A read that returns the data of the write before it fails at every such read: 16 reads of
# 16 bits.
set stale {}
foreach index [lsearch -all -index 0 $march read] {
    for {set bit 0} {$bit < 16} {incr bit} {lappend stale [list $index $bit stale 1]}
}
synthesize $march $stale $scratch/stale.txt
lassign [check march $scratch/stale.txt] status figures
expect "a read returning the previous write's data is 256 errors" {$status eq "ok" && [dict get $figures read_errors] == 256}

set screen [cycles::screen 5 [cycles::code 1.80]]
set passes [lsearch -all $screen {read 5 0}]
set pass1 [lindex $passes 0]
set pass2 [lindex $passes 1]
# Reads straight after a test cycle: the upper neighbour after the first run of pulses, the
# lower one after the first stress.
set after_test {}
set previous {}
set index 0
foreach cycle $screen {
    if {[lindex $cycle 0] eq "read" && $previous in {pulse stress}} {lappend after_test [list $index $previous [lindex $cycle 1]]}
    set previous [lindex $cycle 0]
    incr index
}
expect "the screen reads a neighbour after the pulses and after the stress" {[lmap c $after_test {lrange $c 1 2}] eq {{pulse 6} {stress 4}}}
lassign [lindex $after_test 0] after_pulses
lassign [lindex $after_test 1] after_stress
# Each case: its name, the bits planted wrong or at half supply, and the figures it must give.
set screen_cases [list \
    [list "screen with no flip" {} {healthy_flips 0 defect_flips 0 read_after_test 0}] \
    [list "one side flipped is still no catch" [list [list $pass1 2 wrong 1]] {defect_flips 0 defect_flips_q 1}] \
    [list "both sides flipped in either pass" [list [list $pass1 2 wrong 1] [list $pass2 9 wrong 1]] \
        {defect_flips 1 healthy_flips 0}] \
    [list "a healthy flip is counted, and is no read after a test cycle" [list [list $pass2 11 wrong 1]] \
        {healthy_flips 1 read_after_test 0}] \
    [list "a wrong bit read after the pulses" [list [list $after_pulses 3 wrong 1]] {read_after_test 1 healthy_flips 0}] \
    [list "a wrong and a half-supply bit read after the stress" \
        [list [list $after_stress 0 wrong 1] [list $after_stress 15 half 1]] {read_after_test 2 healthy_flips 0}] \
]
set case_index 0
foreach case $screen_cases {
    lassign $case name overrides want
    set path $scratch/screen_[incr case_index].txt
    synthesize $screen $overrides $path
    lassign [check screen $path] status figures
    set right [expr {$status eq "ok"}]
    dict for {key value} $want {
        if {!$right || ![dict exists $figures $key] || [dict get $figures $key] != $value} {set right 0}
    }
    expect $name {$right}
}

# POWER-UP
# One column: only bit 0 is judged. The unwritten word may read either rail, but not half the
# supply.
set powerup [cycles::schedule powerup]
set powerup_reads [lsearch -all -index 0 $powerup read]
expect "power-up reads an unwritten word, then the written one" {[llength $powerup_reads] == 2 && [lindex $powerup [lindex $powerup_reads 1] 1] == 3}
# Each case: its name, the read (0 the unwritten word, 1 the written one), the bit and the kind
# of fault planted there (none for a clean run), and the power-up errors it must give.
set powerup_cases {
    {"power-up with the unwritten word at a rail"          0 0 none  0}
    {"power-up with the unwritten word at the other rail"  0 0 wrong 0}
    {"power-up read at half supply is an error"            0 0 half  1}
    {"power-up written word read wrong"                    1 0 wrong 1}
    {"power-up judges bit 0 only"                          1 3 wrong 0}
}
foreach case $powerup_cases {
    lassign $case name read bit kind errors
    set overrides [expr {$kind eq "none" ? {} : [list [list [lindex $powerup_reads $read] $bit $kind 1]]}]
    set path $scratch/powerup_$kind$read$bit.txt
    synthesize $powerup $overrides $path
    lassign [check powerup $path] status figures
    expect $name {$status eq "ok" && [dict get $figures powerup_errors] == $errors && [dict get $figures reads_checked] == 2}
}
set clean $scratch/powerup_none00.txt
lassign [check march $clean] status figures
expect "a power-up waveform judged as the march fails" {$status eq "failed"}
cycles::schedule march

# READS AFTER TEST CYCLES
# One column: word 4, word 5 straight after the pulses, word 4 straight after a stress with its
# inputs at the recovery setup, word 5, word 4 straight after a stress with its inputs 0.5 ns
# before the edge, and word 5.
set recover [cycles::schedule recover]
set recover_reads [lsearch -all -index 0 $recover read]
expect "the recover schedule reads after a write, the pulses, stresses and reads" {[lmap i $recover_reads {lindex $recover [expr {$i - 1}] 0}] eq {write pulse stress read stress read}}
expect "the recover schedule's late inputs" {[lmap i $recover_reads {lindex $recover $i 3}] eq [list {} {} $cycles::recovery_setup {} 0.5e-9 {}]}
# Each case: its name, faults as {read kind value}, errors, reads after a test cycle wrong, and
# the access of the other reads, of those after a test cycle and of the one with late inputs
# (ns; - where a wrong read leaves it unmeasured).
set recover_cases {
    {"recover clean"                          {}                            0 0 1.43 1.43 1.43}
    {"recover wrong after the pulses"         {{1 wrong 1}}                 1 1 1.43 -    1.43}
    {"recover half supply after the stress"   {{2 half 1}}                  1 1 1.43 1.43 1.43}
    {"recover wrong in a read after a read"   {{3 wrong 1}}                 1 0 1.43 1.43 -}
    {"recover slow after the pulses"          {{1 delay 4.0} {2 delay 3.0}} 0 0 1.43 4.13 1.43}
    {"recover slow after the stress"          {{1 delay 3.0} {2 delay 4.0}} 0 0 1.43 4.13 1.43}
    {"recover slow with late inputs"          {{4 delay 5.0} {2 delay 3.0}} 0 0 1.43 3.13 5.13}
    {"recover slow read after a read"         {{5 delay 2.5} {2 delay 2.0}} 0 0 2.63 2.13 1.43}
}
proc figure_is {figures key value} {
    if {$value eq "-"} {return [expr {![dict exists $figures $key]}]}
    return [expr {[dict exists $figures $key] && abs([dict get $figures $key] - $value) < 0.005}]
}
foreach case $recover_cases {
    lassign $case name faults errors after access access_after access_short
    set overrides [lmap fault $faults {list [lindex $recover_reads [lindex $fault 0]] 0 [lindex $fault 1] [lindex $fault 2]}]
    set path $scratch/recover_[string map {" " _} $name].txt
    synthesize $recover $overrides $path
    lassign [check recover $path] status figures
    expect $name {$status eq "ok" && [dict get $figures errors] == $errors && [dict get $figures read_after_test] == $after
        && [figure_is $figures access_ns $access] && [figure_is $figures access_after_test_ns $access_after]
        && [figure_is $figures access_after_test_short_setup_ns $access_short]
        && [dict get $figures reads_checked] == 6}
}

lassign [check march $scratch/absent.txt] status figures
expect "missing file fails" {$status eq "failed"}
lassign [check march tests/cases/march_garbled.txt] status figures
expect "garbled file fails" {$status eq "failed"}
lassign [check march tests/cases/march_no_dout.txt] status figures
expect "missing column fails" {$status eq "failed"}
lassign [check nokit $scratch/clean.txt] status figures
expect "unknown schedule fails" {$status eq "failed"}

puts "march_check: $passed passed, $failed failed"
exit [expr {$failed > 0}]
