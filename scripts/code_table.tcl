# Writes the WLPT code table from the window sweep and the steps runs:
#   tclsh scripts/code_table.tcl HEALTHY_DIR OPEN_DIR STEPS_DIR TABLE
# HEALTHY_DIR and OPEN_DIR hold the runs of the window and window_open benches of
# sweeps/window.toml, STEPS_DIR those of the steps bench, all at 25 C and each screening supply,
# and TABLE is the SPICE code table to write.

set corners {tt ss ff sf fs}
set supplies {1.62 1.80 1.98}

# RUN LOGS
# Every run folder of BENCH at CORNER and SUPPLY, 25 C, with one or more samples.
proc runs {dir bench corner supply} {
    set folders {}
    foreach folder [lsort [glob -nocomplain -type d [file join $dir spec $bench "${corner}_temp_25*_vdd_*"]]] {
        if {[regexp {_vdd_([0-9.]+)(_sample_[0-9]+)?$} $folder -> vdd] && abs($vdd - $supply) < 0.001} {
            lappend folders $folder
        }
    }
    if {![llength $folders]} {
        error "no $bench run at $corner, $supply V, 25 C under $dir"
    }
    return $folders
}

proc figure {folder name} {
    set fh [open [file join $folder run.log]]
    set text [read $fh]
    close $fh
    if {![regexp -line "^$name = (\[-+0-9.eE\]+)\\s*$" $text -> value]} {
        error "no figure $name in [file join $folder run.log]"
    }
    return $value
}

# LEVEL AFTER K PULSES
# The worse of the two stepped bitlines at each code: the higher one must still flip an open
# and the lower one must still spare a healthy cell.
proc levels {folder} {
    set high {}
    set low {}
    for {set k 0} {$k <= 63} {incr k} {
        set a [figure $folder [format level_a_%02d $k]]
        set b [figure $folder [format level_b_%02d $k]]
        lappend high [expr {max($a, $b)}]
        lappend low [expr {min($a, $b)}]
    }
    return [list $high $low]
}

# WINDOW OF ONE CORNER
# Codes whose level lies above the highest healthy flip level and below the open's.
proc window {high low healthy open} {
    set codes {}
    for {set k 0} {$k <= 63} {incr k} {
        if {[lindex $low $k] > $healthy && [lindex $high $k] < $open} {lappend codes $k}
    }
    return $codes
}

# MIDDLE OF THE INTERSECTION
# The code whose stepped bitline keeps the largest distance, at the worst corner, to either
# edge of that corner's window; the lower code wins a tie.
proc middle {codes edges} {
    set best -1
    set best_margin -1e9
    foreach k $codes {
        set margin 1e9
        foreach edge $edges {
            lassign $edge high low healthy open
            set margin [expr {min($margin, [lindex $low $k] - $healthy, $open - [lindex $high $k])}]
        }
        if {$margin > $best_margin} {
            set best $k
            set best_margin $margin
        }
    }
    return [list $best $best_margin]
}

proc main {healthy_dir open_dir steps table} {
    global corners supplies
    set lines {}
    set params {}
    foreach supply $supplies {
        set common {}
        set first 1
        set rows {}
        set edges {}
        foreach corner $corners {
            set healthy -1e9
            set samples 0
            foreach folder [runs $healthy_dir window $corner $supply] {
                set healthy [expr {max($healthy, [figure $folder vh_v])}]
                set width [figure $folder stress_ns]
                incr samples
            }
            set open [figure [lindex [runs $open_dir window_open $corner $supply] 0] vd_v]
            lassign [levels [lindex [runs $steps steps $corner $supply] 0]] high low
            set codes [window $high $low $healthy $open]
            lappend edges [list $high $low $healthy $open]
            if {$first} {
                set common $codes
                set first 0
            } else {
                set kept {}
                foreach k $common {if {$k in $codes} {lappend kept $k}}
                set common $kept
            }
            set span [expr {[llength $codes] ? "codes [lindex $codes 0] to [lindex $codes end]" : "no code"}]
            lappend rows [list $corner $healthy $samples $open $width $span]
        }
        if {![llength $common]} {
            set code [expr {int(round(([lindex $codes 0] + [lindex $codes end]) / 2.0))}]
            set verdict "*   no code serves every corner; the table keeps the middle of the last corner's window"
        } else {
            lassign [middle $common $edges] code margin
            set verdict [format "*   every corner: codes %d to %d; code %d leaves at least %.0f mV to either edge" \
                [lindex $common 0] [lindex $common end] $code [expr {1000 * $margin}]]
        }
        set lines_here {}
        foreach row $rows edge $edges {
            lassign $row corner healthy samples open width span
            lassign $edge high low
            lappend lines_here [format "*   %-2s  healthy flips below %.3f V (highest of %d samples), 500 kohm open below %.3f V, stress %.1f ns: %s; code %d leaves %.3f to %.3f V" \
                $corner $healthy $samples $open $width $span $code [lindex $low $code] [lindex $high $code]]
        }
        lappend lines_here $verdict
        set rows $lines_here
        set name [string map {. v} [format "k_%.2f" $supply]]
        lappend lines "* $supply V" {*}$rows
        lappend params "$name=$code"
    }

    set fh [open $table w]
    puts $fh "* WLPT CODE TABLE"
    puts $fh "* Written by scripts/code_table.tcl (make codes) from the runs of make windows: sweeps/window.toml"
    puts $fh "* (benches window and window_open, 40 mismatch samples of the healthy cell) and the steps bench,"
    puts $fh "* each at 25 C and the supply of its block. The healthy cell and the steps run on the extracted"
    puts $fh "* column; the opens run on schematic columns with the extraction's wiring added. A corner's window"
    puts $fh "* is the set of codes whose stepped bitline lies above every healthy flip level and below the"
    puts $fh "* open's flip level."
    puts $fh [join $lines "\n"]
    puts $fh ".param [join $params { }]"
    puts $fh ""
    puts $fh "* CODE OF THE SUPPLY IN USE"
    puts $fh ".param wlpt_code=\{vdd < 1.71 ? k_1v62 : vdd < 1.89 ? k_1v80 : k_1v98\}"
    close $fh
}

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh scripts/code_table.tcl HEALTHY_DIR OPEN_DIR STEPS_DIR TABLE"
    exit 1
}
if {[catch {main {*}$argv} message]} {
    puts stderr "code_table: $message"
    exit 1
}
