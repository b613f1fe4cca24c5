# Reads the DOUT waveforms that a macro testbench wrote and judges them against its cycle list.
# usage: tclsh benches/march_check.tcl march|screen|recover|powerup [FILE]
# FILE defaults to NAME_dout.txt in $SIGNOFF_DIR, where signoff runs the deck.
# march prints errors and access_ns; screen prints healthy_flips, defect_flips and
# read_after_test, the wrong bits of reads that straight follow a pulse or stress cycle;
# recover prints errors, read_after_test and the access of the reads after a test cycle, apart
# for those whose inputs came later than the recovery setup, and of the others; powerup prints
# powerup_errors. recover and powerup judge bit 0 of the one column that their decks hold.
source [file join [file dirname [info script]] .. scripts cycles.tcl]

proc fail {message} {
    puts stderr "march_check: $message"
    exit 1
}

# WAVEFORM FILE
proc load {path} {
    if {![file readable $path]} {fail "no waveform file $path"}
    set fh [open $path]
    set header [gets $fh]
    set names {}
    foreach name $header {
        regsub {^v\((.*)\)$} $name {\1} name
        lappend names [string tolower $name]
    }
    if {[lindex $names 0] ne "time"} {fail "$path has no time column"}
    set width [llength $names]
    set rows 0
    foreach name $names {set data($name) {}}
    while {[gets $fh line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != $width} {fail "$path: line [expr {$rows + 2}] has [llength $line] fields, not $width"}
        foreach name $names value $line {
            if {![string is double -strict $value]} {fail "$path: '$value' is not a number"}
            lappend data($name) $value
        }
        incr rows
    }
    close $fh
    if {$rows < 2} {fail "$path holds no waveform"}
    set previous -1
    foreach t $data(time) {
        if {$t <= $previous} {fail "$path: time does not increase at $t"}
        set previous $t
    }
    return [array get data]
}

proc column {waves name} {
    if {![dict exists $waves $name]} {fail "no column $name in the waveform file"}
    return [dict get $waves $name]
}

# Index of the last sample at or before t.
proc index_at {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {fail "time [format %.4g $t] is outside the waveform"}
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {set low $middle} else {set high $middle}
    }
    return $low
}

proc value_at {times values t} {
    set i [index_at $times $t]
    if {$i >= [llength $times] - 1} {return [lindex $values end]}
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# First time in [from, to] where the signal crosses level in the given direction.
proc first_crossing {times values level direction from to} {
    set i [index_at $times $from]
    set last [index_at $times $to]
    for {} {$i < $last} {incr i} {
        set v0 [lindex $values $i]
        set v1 [lindex $values [expr {$i + 1}]]
        if {($direction eq "rise" && $v0 < $level && $v1 >= $level) ||
            ($direction eq "fall" && $v0 > $level && $v1 <= $level)} {
            set t0 [lindex $times $i]
            set t1 [lindex $times [expr {$i + 1}]]
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return {}
}

# Last time in [from, to] where the signal is outside the band around its final level.
proc settle_time {times values level direction from to} {
    set first [index_at $times $from]
    set i [index_at $times $to]
    for {} {$i > $first} {incr i -1} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {($direction eq "rise" && $v0 < $level && $v1 >= $level) ||
            ($direction eq "fall" && $v0 > $level && $v1 <= $level)} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return {}
}

proc extremes {times values from to} {
    set first [index_at $times $from]
    set last [index_at $times $to]
    set slice [lrange $values $first $last]
    return [list [tcl::mathfunc::min {*}$slice] [tcl::mathfunc::max {*}$slice]]
}

# JUDGING
# A read sample must be within 10 % of a rail; an output that holds must stay there. A word
# never written reads as an error, unless unwritten is "any", when either rail will do.
proc judge {schedule waves defects bits {unwritten error}} {
    set times [column $waves time]
    set clk [column $waves clk]
    set vdd [lindex [column $waves vdd] end]
    if {$vdd < 1.0} {fail "supply is [format %.3g $vdd] V at the end of the run"}
    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]
    for {set bit 0} {$bit < $bits} {incr bit} {set dout($bit) [column $waves dout$bit]}

    set period $cycles::period
    set errors 0
    set after_test 0
    set disturbs 0
    set access {}
    set access_after_test {}
    set access_short_setup {}
    set reads 0
    set checking 0
    set ref 0
    foreach defect $defects {set flipped([lrange $defect 0 1]) 0}
    set index 0
    set previous idle
    foreach cycle $schedule {
        lassign $cycle op addr data setup
        set edge [cycles::edge_time $index]
        set sample [expr {$edge + $period - 0.3e-9}]
        set after [expr {$previous in {pulse stress}}]
        if {$after && $setup ne "" && $setup < $cycles::recovery_setup} {
            set access_list access_short_setup
        } elseif {$after} {
            set access_list access_after_test
        } else {
            set access_list access
        }
        if {$op eq "read"} {
            set tclk [first_crossing $times $clk [expr {$vdd / 2}] rise [expr {$edge - 1e-9}] [expr {$edge + 1e-9}]]
            if {$tclk eq ""} {fail "no CLK edge near [format %.4g $edge] s"}
            set expected [expr {[info exists memory($addr)] ? $memory($addr) : -1}]
            for {set bit 0} {$bit < $bits} {incr bit} {
                set v [value_at $times $dout($bit) $sample]
                if {$v >= $high} {set got 1} elseif {$v <= $low} {set got 0} else {set got x}
                set want [expr {$expected < 0 ? "x" : ($expected >> $bit) & 1}]
                if {$expected < 0 && $unwritten eq "any" && $got ne "x"} {set want $got}
                if {[info exists flipped([list $addr $bit])]} {
                    if {$got ne $want} {set flipped([list $addr $bit]) 1}
                } elseif {$got ne $want || $got eq "x"} {
                    if {$after} {incr after_test} else {incr errors}
                }
                set before [value_at $times $dout($bit) $tclk]
                if {$got eq "1" && $before < $high} {
                    set t [settle_time $times $dout($bit) $high rise $tclk $sample]
                } elseif {$got eq "0" && $before > $low} {
                    set t [settle_time $times $dout($bit) $low fall $tclk $sample]
                } else {
                    set t {}
                }
                if {$t ne ""} {lappend $access_list [expr {$t - $tclk}]}
            }
            incr reads
            set checking 1
        } elseif {$checking} {
            for {set bit 0} {$bit < $bits} {incr bit} {
                set held [value_at $times $dout($bit) $edge]
                lassign [extremes $times $dout($bit) $edge $sample] lowest highest
                if {($held >= $high && $lowest < $high) || ($held <= $low && $highest > $low) ||
                    ($held > $low && $held < $high)} {
                    incr disturbs
                }
            }
        }
        switch -- $op {
            write {set memory($addr) $data}
            refw  {set ref $data}
        }
        set previous $op
        incr index
    }
    if {$reads == 0} {fail "the schedule has no read"}
    set worst_flips {}
    foreach defect $defects {lappend worst_flips $flipped([lrange $defect 0 1])}
    return [list errors $errors after_test $after_test disturbs $disturbs access $access \
        access_after_test $access_after_test access_after_test_short_setup $access_short_setup reads $reads defect_flips $worst_flips]
}

lassign $argv name path
if {[catch {cycles::schedule $name} schedule]} {fail $schedule}
set defects [expr {$name eq "screen" ? [cycles::defects] : {}}]
set unwritten [expr {$name eq "powerup" ? "any" : "error"}]
if {$path eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {fail "no waveform file named and no SIGNOFF_DIR"}
    set path [file join $env(SIGNOFF_DIR) ${name}_dout.txt]
}
set result [judge $schedule [load $path] $defects [cycles::bits $name] $unwritten]

if {$name eq "powerup"} {
    puts "powerup_errors = [expr {[dict get $result errors] + [dict get $result disturbs]}]"
    puts "reads_checked = [dict get $result reads]"
} elseif {$name eq "recover"} {
    # A wrong read can leave DOUT where it was, so an access may then go unmeasured. In a run
    # with no wrong bit every read changes DOUT, and an access that cannot be measured fails.
    set errors [expr {[dict get $result errors] + [dict get $result after_test] + [dict get $result disturbs]}]
    puts "errors = $errors"
    puts "read_after_test = [dict get $result after_test]"
    puts "dout_disturbs = [dict get $result disturbs]"
    foreach key {access access_after_test access_after_test_short_setup} {
        set values [dict get $result $key]
        if {[llength $values] > 0} {
            puts "${key}_ns = [format %.4f [expr {[tcl::mathfunc::max {*}$values] * 1e9}]]"
        } elseif {$errors == 0} {
            fail "no output changed in a read for $key"
        } else {
            puts stderr "march_check: $key not measured, since no read that changed DOUT was right"
        }
    }
    puts "reads_checked = [dict get $result reads]"
} elseif {$name eq "march"} {
    set access [dict get $result access]
    if {[llength $access] == 0} {fail "no output changed in any read, so access cannot be measured"}
    puts "errors = [expr {[dict get $result errors] + [dict get $result disturbs]}]"
    puts "read_errors = [dict get $result errors]"
    puts "dout_disturbs = [dict get $result disturbs]"
    puts "access_ns = [format %.4f [expr {[tcl::mathfunc::max {*}$access] * 1e9}]]"
    puts "reads_checked = [dict get $result reads]"
} else {
    puts "healthy_flips = [dict get $result errors]"
    puts "defect_flips = [tcl::mathfunc::min {*}[dict get $result defect_flips]]"
    foreach defect [cycles::defects] flips [dict get $result defect_flips] {
        puts "defect_flips_[lindex $defect 2] = $flips"
    }
    puts "read_after_test = [dict get $result after_test]"
    puts "dout_disturbs = [dict get $result disturbs]"
}
