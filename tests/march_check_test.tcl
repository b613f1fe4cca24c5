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
set write_cycle [expr {$first_read + 3}]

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
# In the second phase a read follows a write of the opposite data, except at the one boundary
# between the even and the odd words (read 1 after the inverse written to word 14).
set opposite 0
set equal {}
set previous {}
foreach cycle $march {
    lassign $cycle op addr data
    if {$op eq "write"} {set stored($addr) $data}
    if {$op eq "read" && [lindex $previous 0] eq "write"} {
        if {[lindex $previous 2] == ($stored($addr) ^ 0xffff)} {incr opposite} else {lappend equal $addr}
    }
    set previous $cycle
}
expect "all but one read after a write follow opposite data" {$opposite == 16 && $equal eq {1}}
expect "the even words are read before the odd ones" {[lrange [lmap c [lsearch -all -inline -index 0 $march read] {lindex $c 1}] 0 15] eq {0 2 4 6 8 10 12 14 1 3 5 7 9 11 13 15}}

# A read that returns the data of the write before it fails at every such read but the
# boundary one: 16 reads of 16 bits.
set stale {}
foreach index [lsearch -all -index 0 $march read] {
    for {set bit 0} {$bit < 16} {incr bit} {lappend stale [list $index $bit stale 1]}
}
synthesize $march $stale $scratch/stale.txt
lassign [check march $scratch/stale.txt] status figures
expect "a read returning the previous write's data is 256 errors" {$status eq "ok" && [dict get $figures read_errors] == 256}

set screen [cycles::screen 5 [cycles::code 1.80]]
set passes [lsearch -all -index 0 $screen read]
set pass1 [lindex $passes 1]
set pass2 [lindex $passes 2]
synthesize $screen {} $scratch/screen_clean.txt
lassign [check screen $scratch/screen_clean.txt] status figures
expect "screen with no flip" {$status eq "ok" && [dict get $figures healthy_flips] == 0 && [dict get $figures defect_flips] == 0}

synthesize $screen [list [list $pass1 2 wrong 1]] $scratch/screen_q.txt
lassign [check screen $scratch/screen_q.txt] status figures
expect "one side flipped is still no catch" {$status eq "ok" && [dict get $figures defect_flips] == 0 && [dict get $figures defect_flips_q] == 1}

synthesize $screen [list [list $pass1 2 wrong 1] [list $pass2 9 wrong 1]] $scratch/screen_both.txt
lassign [check screen $scratch/screen_both.txt] status figures
expect "both sides flipped in either pass" {$status eq "ok" && [dict get $figures defect_flips] == 1 && [dict get $figures healthy_flips] == 0}

synthesize $screen [list [list $pass2 11 wrong 1]] $scratch/screen_healthy.txt
lassign [check screen $scratch/screen_healthy.txt] status figures
expect "a healthy flip is counted" {$status eq "ok" && [dict get $figures healthy_flips] == 1}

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
