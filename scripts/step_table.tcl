# Prints the datasheet's step table from a steps sweep at 25 C (make datasheet-runs) and the
# code table: tclsh scripts/step_table.tcl RUNS (RUNS: the spec/steps folder of the sweep)
source [file join [file dirname [info script]] cycles.tcl]

proc figures {file} {
    set fh [open $file]
    set text [read $fh]
    close $fh
    set found [dict create]
    foreach {-> name value} [regexp -all -inline -line {^([a-z_0-9]+) = (\S+)$} $text] {
        if {[dict exists $found $name]} {error "$file prints $name twice"}
        if {![string is double -strict $value]} {error "$file: $name = $value"}
        dict set found $name $value
    }
    return $found
}

set runs [lindex $argv 0]
puts "| Supply | Corner | Code | Largest step (% VDD) | Smallest step (% VDD) | tpw (ns) | Replica flip (V) | Level at the code (V) |"
puts "|---|---|---|---|---|---|---|---|"
foreach supply {1.62 1.80 1.98} {
    set code [cycles::code $supply]
    set name [format %g $supply]
    foreach corner {tt ss ff sf fs} {
        set folder [file join $runs ${corner}_temp_25.0_vdd_$name]
        set run [figures [file join $folder run.log]]
        set level_name [format level_a_%02d $code]
        foreach need [list max_step_pct min_step_pct tpw_ns vflip_v $level_name] {
            if {![dict exists $run $need]} {error "$folder prints no $need"}
        }
        puts [format "| %.2f V | %s | %d | %.2f | %.2f | %.2f | %.3f | %.3f |" $supply $corner $code \
            [dict get $run max_step_pct] [dict get $run min_step_pct] [dict get $run tpw_ns] \
            [dict get $run vflip_v] [dict get $run $level_name]]
    }
}
