namespace eval model {
    variable names {vdd cbl ct tpw vflip vh}
    variable paths 12
    variable codes 63
}

proc model::fail {message} {
    puts stderr "model: $message"
    exit 1
}

# PARAMETER FILE
# params is a dict of the scalar names and iref, a list of {volts amps} pairs.
proc model::format_params {params} {
    variable names
    set text ""
    foreach name $names {
        if {![dict exists $params $name]} {error "no $name"}
        append text [format "%s %.6e\n" $name [dict get $params $name]]
    }
    if {![dict exists $params iref]} {error "no iref"}
    foreach point [dict get $params iref] {
        lassign $point volts amps
        append text [format "iref %.6e %.6e\n" $volts $amps]
    }
    return $text
}

proc model::parse_params {text} {
    variable names
    set params [dict create iref {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {#.*} $line {} line
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        set name [lindex $fields 0]
        set values [lrange $fields 1 end]
        foreach value $values {
            if {![string is double -strict $value]} {error "line $number: '$value' is not a number"}
        }
        if {$name eq "iref"} {
            if {[llength $values] != 2} {error "line $number: iref needs a voltage and a current"}
            set table [dict get $params iref]
            if {[llength $table] > 0 && [lindex $values 0] <= [lindex $table end 0]} {
                error "line $number: iref voltages do not rise"
            }
            dict lappend params iref $values
        } elseif {$name in $names} {
            if {[llength $values] != 1} {error "line $number: $name needs one value"}
            if {[dict exists $params $name]} {error "line $number: $name given twice"}
            dict set params $name [lindex $values 0]
        } else {
            error "line $number: unknown name $name"
        }
    }
    foreach name $names {
        if {![dict exists $params $name]} {error "no $name"}
    }
    set table [dict get $params iref]
    if {[llength $table] < 10} {error "[llength $table] iref points, at least 10 needed"}
    if {[lindex $table 0 0] > 0 || [lindex $table end 0] < [dict get $params vdd]} {
        error "the iref table does not span 0 to vdd"
    }
    return $params
}

proc model::read_params {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return [parse_params $text]
}

proc model::write_params {params path} {
    set text [format_params $params]
    parse_params $text
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# IREF SWEEP
# The sweep's current at one drain level, interpolated between its neighbours.
proc model::current_at {sweep volts} {
    set below {}
    set above {}
    foreach point $sweep {
        if {[lindex $point 0] <= $volts} {set below $point}
        if {[lindex $point 0] >= $volts && $above eq ""} {set above $point}
    }
    if {$below eq "" || $above eq ""} {error "the sweep does not reach [format %.4g $volts] V"}
    lassign $below v0 i0
    lassign $above v1 i1
    if {$v1 == $v0} {return $i0}
    return [expr {$i0 + ($i1 - $i0) * ($volts - $v0) / ($v1 - $v0)}]
}

proc model::read_sweep {path} {
    set fh [open $path]
    gets $fh
    set sweep {}
    while {[gets $fh line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 3} {error "$path: '$line' is not a sweep point"}
        lassign $fields source volts amps
        if {![string is double -strict $volts] || ![string is double -strict $amps]} {
            error "$path: '$line' is not a sweep point"
        }
        lappend sweep [list $volts $amps]
    }
    close $fh
    return [lsort -real -index 0 $sweep]
}

# FIGURES
# Values printed as "name = number", from a log or a tool's output.
proc model::figures {text} {
    set figures [dict create]
    foreach {all name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $text] {
        dict set figures $name $value
    }
    return $figures
}

# Stepped levels after each code, as {a {v0 v1 ...} b {...}}. A code without a level or with
# a level that is not a number is an error.
proc model::levels {text} {
    variable codes
    set figures [figures $text]
    set levels [dict create]
    foreach side {a b} {
        set list {}
        for {set code 0} {$code <= $codes} {incr code} {
            set name [format level_%s_%02d $side $code]
            if {![dict exists $figures $name]} {error "no $name"}
            set value [dict get $figures $name]
            if {![string is double -strict $value]} {error "$name is '$value'"}
            lappend list $value
        }
        dict set levels $side $list
    }
    return $levels
}

# Largest difference between two sets of levels over every code and both sides, in mV, and
# where it lies.
proc model::bl_error {model transistors} {
    set worst -1
    set where {}
    foreach side {a b} {
        set code 0
        foreach mine [dict get $model $side] theirs [dict get $transistors $side] {
            if {$mine eq "" || $theirs eq ""} {error "bitline $side: the level lists differ in length"}
            set error [expr {abs($mine - $theirs) * 1000}]
            if {$error > $worst} {
                set worst $error
                set where [list $side $code]
            }
            incr code
        }
    }
    return [list $worst $where]
}

# RUNS
# A deck of benches/model runs in $SIGNOFF_DIR with the corner's header and the cells put in
# after its title line. The .spiceinit there puts the project's root on ngspice's source path,
# so the decks include project files by their paths from the root.
proc model::prepare {root dir} {
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1"
    puts $fh "set ng_nomodcheck"
    puts $fh "set numdgt=10"
    puts $fh "set ngbehavior=hsa"
    puts $fh "setcs sourcepath = ( \$sourcepath '$root' )"
    close $fh
}

proc model::deck {source dir name {title ""}} {
    global env
    set fh [open $source]
    set lines [split [read $fh] \n]
    close $fh
    if {$title eq ""} {set title [lindex $lines 0]}
    set path [file join $dir $name.sp]
    set fh [open $path w]
    puts $fh $title
    puts $fh ".include $env(SIGNOFF_HEADER)"
    puts $fh ".include $env(SIGNOFF_NETLIST)"
    puts $fh [join [lrange $lines 1 end] \n]
    close $fh
    return $path
}

proc model::ngspice {dir name} {
    set log [file join $dir $name.log]
    set status [catch {exec sh -c "cd '$dir' && ngspice -b $name.sp > $name.log 2>&1"} message]
    set fh [open $log]
    set text [read $fh]
    close $fh
    if {$status} {fail "ngspice failed on $name.sp (see $log)"}
    if {[regexp -line {^.*(error|Error|ERROR).*$} $text line]} {fail "$name.sp: $line"}
    return $text
}

proc model::figure {figures name deck} {
    if {![dict exists $figures $name]} {fail "$deck printed no $name"}
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {fail "$deck printed $name = $value"}
    return $value
}

# BLOCK SIMULATIONS
# The width is the charge of one pulse through a read path with its drain at VDD over that
# path's DC current with RWL high. The table is each drain level's pulse charge over the width,
# so it meets the DC current at VDD and holds the charge that the pulse's edges move at low
# levels.
proc model::block_params {root dir} {
    global env
    variable paths
    prepare $root $dir
    set vdd $env(SIGNOFF_VDD)
    set params [dict create vdd $vdd]

    deck [file join $root benches model iref.sp] $dir iref
    ngspice $dir iref
    set sweep [read_sweep [file join $dir iref_sweep.txt]]
    set dc [current_at $sweep $vdd]
    if {$dc <= 0} {fail "iref.sp: no read current at VDD"}
    dict set params iref_dc $dc

    deck [file join $root benches model pulse_width.sp] $dir pulse_width
    set figures [figures [ngspice $dir pulse_width]]
    set last [expr {$paths - 1}]
    set tpw [expr {[figure $figures charge_$last pulse_width.sp] / $dc}]
    if {$tpw <= 0} {fail "pulse_width.sp: the pulse at VDD draws no charge"}
    dict set params tpw $tpw
    set table {}
    for {set path 0} {$path < $paths} {incr path} {
        set volts [figure $figures drain_$path pulse_width.sp]
        if {$path == $last} {
            if {abs($volts - $vdd) > 1e-6} {fail "pulse_width.sp: the last drain is at $volts V, not VDD"}
            set volts $vdd
        }
        lappend table [list $volts [expr {[figure $figures charge_$path pulse_width.sp] / $tpw}]]
    }
    dict set params iref $table

    foreach {name wanted} {load_cap {cbl ct} flip {vflip vh}} {
        deck [file join $root benches model $name.sp] $dir $name
        set figures [figures [ngspice $dir $name]]
        foreach parameter $wanted {
            dict set params $parameter [figure $figures $parameter $name.sp]
        }
    }
    return $params
}

# Block simulations at the corner, written to DIR/model_params.txt; returns the parameters.
proc model::corner_params {root dir} {
    set params [block_params $root $dir]
    if {[catch {write_params $params [file join $dir model_params.txt]} message]} {
        fail "model_params.txt: $message"
    }
    return $params
}
