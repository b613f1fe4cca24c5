# Cycle lists of the macro testbenches and the PWL stimulus that plays them.
# A cycle is {op addr data}; op is one of idle tidle write read refw pulse stress.

namespace eval cycles {
    variable period 20e-9
    variable edge 100e-12
    variable first_edge 10e-9
    variable powerup_idles 2
    variable recovery_setup 4e-9
    variable pins {CLK CE WE REF TM A0 A1 A2 A3
        DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15}
}

# PATTERNS
proc cycles::checkerboard {word} {
    set value 0
    for {set bit 0} {$bit < 16} {incr bit} {
        if {($word + $bit) % 2} {set value [expr {$value | (1 << $bit)}]}
    }
    return $value
}

proc cycles::invert {value} {
    return [expr {$value ^ 0xffff}]
}

# SCHEDULES
# Checkerboard in all words, then each word read and written with its inverse, then all read.
# The second phase reads the words in ascending order, so that every read but the first turns
# over all 16 outputs, and writes the inverse to the word read two before, so that every read
# from word 2 on follows a write of the opposite data to another word and every write turns
# over all 16 cells of its word. Read 1 follows read 0, the one read of the phase without a
# write before it. The third phase starts with read 0 after the inverse written to word 15,
# again opposite data.
proc cycles::march {} {
    set list {{idle 0 0} {idle 0 0}}
    for {set word 0} {$word < 16} {incr word} {
        lappend list [list write $word [checkerboard $word]]
    }
    lappend list {read 0 0}
    for {set word 1} {$word < 16} {incr word} {
        set written [expr {$word - 1}]
        lappend list [list read $word 0] [list write $written [invert [checkerboard $written]]]
    }
    lappend list [list write 15 [invert [checkerboard 15]]]
    for {set word 0} {$word < 16} {incr word} {
        lappend list [list read $word 0]
    }
    return $list
}

# A run of k pulse cycles after the idle cycle with TM = 1 that charges the MIM loads.
proc cycles::pulse_run {k} {
    set list {{tidle 0 0}}
    for {set pulse 0} {$pulse < $k} {incr pulse} {lappend list {pulse 0 0}}
    return $list
}

# One screening pass of one word with both backgrounds, then reads of the word and its
# neighbours. Data outside the word under test is the checkerboard.
# Two reads follow a test cycle straight away, which the operation table allows: the upper
# neighbour after k pulses of the first background (the screen of that background then starts
# again from the idle cycle with TM = 1), and the lower neighbour after the first stress, in
# place of the idle cycle. Each must precharge the stepped or split bitlines before its word
# line opens.
proc cycles::screen {word k} {
    set below [expr {$word - 1}]
    set above [expr {$word + 1}]
    set list {{idle 0 0} {idle 0 0}}
    foreach neighbour [list $below $above] {
        lappend list [list write $neighbour [checkerboard $neighbour]]
    }
    lappend list [list read $below 0]
    set background [checkerboard $word]
    foreach data [list $background [invert $background]] first {1 0} {
        lappend list [list write $word $data]
        lappend list [list refw 0 [invert $data]]
        if {$first} {
            lappend list {*}[pulse_run $k] [list read $above 0]
        }
        lappend list {*}[pulse_run $k] [list stress $word 0]
        if {$first} {
            lappend list [list read $below 0]
        } else {
            lappend list {idle 0 0}
        }
        lappend list [list read $word 0]
    }
    foreach neighbour [list $below $above] {
        lappend list [list read $neighbour 0]
    }
    return $list
}

# Reads straight after test cycles, for the short deck of one column: word 5 after 12 pulse
# cycles, word 4 after a stress cycle of word 5 that followed 12 more, and word 4 again after a
# second stress. The inputs of the first change at the falling edge, as everywhere else, those
# of the second the datasheet's recovery setup before the edge, and those of the third at the
# 0.5 ns setup of the pins. Bit 0 of words 4 and 5 differs, so DOUT changes in every read from
# the second on. Each run of pulses starts after an idle cycle with TM = 1, as the screening
# procedure asks, which charges the MIM loads again after a read.
proc cycles::recover {} {
    variable recovery_setup
    set list {{idle 0 0} {idle 0 0}}
    lappend list [list write 4 [checkerboard 4]] [list write 5 [checkerboard 5]] {read 4 0}
    lappend list [list refw 0 [invert [checkerboard 5]]] {*}[pulse_run 12]
    lappend list {read 5 0} {*}[pulse_run 12]
    lappend list {stress 5 0} [list read 4 0 $recovery_setup] {read 5 0}
    lappend list {stress 5 0} {read 4 0 0.5e-9} {read 5 0}
    return $list
}

# First access after power-up: idle cycles, a write of word 3, a read of word 12, which holds
# whatever the cells came up with, and a read of word 3.
proc cycles::powerup {idles} {
    set list {}
    for {set cycle 0} {$cycle < $idles} {incr cycle} {lappend list {idle 0 0}}
    lappend list [list write 3 [checkerboard 3]] {read 12 0} {read 3 0}
    return $list
}

# NAMED SCHEDULES
# The benches' schedules by name, with the time of the first CLK edge and the DOUT bits that
# the bench holds. The power-up bench ramps the supply over 1 us before its first edge.
proc cycles::schedule {name} {
    variable first_edge
    variable powerup_idles
    set first_edge 10e-9
    switch -- $name {
        march   {return [march]}
        screen  {return [screen 5 [code 1.80]]}
        recover {return [recover]}
        powerup {set first_edge 1.1e-6; return [powerup $powerup_idles]}
        default {error "unknown schedule '$name'"}
    }
}

proc cycles::bits {name} {
    return [expr {$name in {march screen} ? 16 : 1}]
}

proc cycles::code {supply} {
    set fh [open [file join [file dirname [info script]] .. spice wlpt_codes.spice]]
    set text [read $fh]
    close $fh
    set name [string map {. v} [format "k_%.2f" $supply]]
    if {![regexp "$name\\s*=\\s*(\\d+)" $text -> k]} {
        error "no code $name in the code table"
    }
    return $k
}

# PIN LEVELS
proc cycles::levels {op addr data previous} {
    array set level $previous
    lassign {0 0 0 0} ce we ref tm
    switch -- $op {
        idle   {}
        tidle  {set tm 1}
        write  {lassign {1 1 0 0} ce we ref tm}
        read   {lassign {1 0 0 0} ce we ref tm}
        refw   {lassign {1 1 1 0} ce we ref tm}
        pulse  {lassign {1 0 1 1} ce we ref tm}
        stress {lassign {1 0 0 1} ce we ref tm}
        default {error "unknown cycle $op"}
    }
    array set level [list CE $ce WE $we REF $ref TM $tm]
    if {$op in {write read stress}} {
        for {set bit 0} {$bit < 4} {incr bit} {set level(A$bit) [expr {($addr >> $bit) & 1}]}
    }
    if {$op in {write refw}} {
        for {set bit 0} {$bit < 16} {incr bit} {set level(DIN$bit) [expr {($data >> $bit) & 1}]}
    }
    return [array get level]
}

proc cycles::edge_time {index} {
    variable period
    variable first_edge
    return [expr {$first_edge + $index * $period}]
}

# Inputs change at the falling edge before their cycle, or a cycle's own setup time before its
# edge; CLK rises at edge_time.
proc cycles::stimulus {list fh} {
    variable period
    variable edge
    variable pins
    foreach pin $pins {set level($pin) 0; set wave($pin) [list 0 0]}
    set index 0
    foreach cycle $list {
        lassign $cycle op addr data setup
        if {$setup eq ""} {set setup [expr {$period / 2}]}
        set next [levels $op $addr $data [array get level]]
        set t [expr {[edge_time $index] - $setup}]
        foreach {pin value} $next {
            if {$value != $level($pin)} {
                lappend wave($pin) $t $level($pin) [expr {$t + $edge}] $value
                set level($pin) $value
            }
        }
        set rise [edge_time $index]
        lappend wave(CLK) $rise 0 [expr {$rise + $edge}] 1
        lappend wave(CLK) [expr {$rise + $period / 2}] 1 [expr {$rise + $period / 2 + $edge}] 0
        incr index
    }
    foreach pin $pins {
        set points {}
        foreach {t v} $wave($pin) {
            lappend points [format %.4fn [expr {$t * 1e9}]] [expr {$v ? "{vdd}" : 0}]
        }
        set name [string tolower $pin]
        set rows {}
        for {set i 0} {$i < [llength $points]} {incr i 16} {
            lappend rows [join [lrange $points $i [expr {$i + 15}]]]
        }
        puts $fh "v$name ${name}_src 0 pwl([join $rows "\n+ "])"
        puts $fh "r$name ${name}_src $pin 50"
    }
}

# End of the last cycle, at the CLK edge that would start the next one.
proc cycles::length {list} {
    return [edge_time [llength $list]]
}

# Defective cells of the screening testbench: word, bit and the side of the open pull-up.
proc cycles::defects {} {
    return {{5 2 q} {5 9 qb}}
}
