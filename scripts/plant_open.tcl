# Writes the macro of the screening testbench: a copy of macro_split whose array holds the
# defective cells that cycles::defects names, each a bitcell_open_q or bitcell_open_qb.
# usage: tclsh scripts/plant_open.tcl TARGET
source [file join [file dirname [info script]] cycles.tcl]
set root [file join [file dirname [info script]] ..]

proc subckt {file name} {
    set fh [open $file]
    set text [read $fh]
    close $fh
    if {![regexp "(?w)^\\.subckt $name .*?^\\.ends\[^\\n\]*" $text block]} {
        error "no subcircuit $name in $file"
    }
    return $block
}

# Renames a subcircuit and replaces the cell of one instance line.
proc retarget {block old new instance cell} {
    set block [regsub "^\\.subckt $old " $block ".subckt $new "]
    set pattern "(?w)^($instance \[^\\n\]*(?:\\n\\+\[^\\n\]*)*) \\S+$"
    if {[regsub -- $pattern $block "\\1 $cell" block] != 1} {
        error "no instance $instance in $old"
    }
    return $block
}

# BITLINE WIRING
# Taken from the defect columns' bench, where the extracted slice's figures are written down.
proc bitline_wire {file} {
    set fh [open $file]
    set text [read $fh]
    close $fh
    if {![regexp -line {^\.param cwire_bl\s*=\s*(\S+)\s*$} $text -> value]} {
        error "no .param cwire_bl in $file"
    }
    return $value
}

set target [lindex $argv 0]
set wire [bitline_wire $root/benches/column_open.sp]
set column [subckt $root/spice/column.spice column]
set array [subckt $root/spice/array.spice array]
set macro [subckt $root/spice/macro.spice macro_split]

set out {}
set planted_array [regsub {^\.subckt array } $array {.subckt array_screen }]
foreach defect [cycles::defects] {
    lassign $defect word bit side
    set name column_open_${side}_$word
    set planted [retarget $column column $name xcell$word bitcell_open_$side]

    # The planted column stays schematic, so it gets the same bitline wiring as the defect
    # columns of the column benches.
    set planted [regsub {\n\.ends} $planted "\ncbl BL VSS $wire\ncblb BLB VSS $wire\n.ends"]
    lappend out $planted
    set pattern "(?w)^(xcol$bit \[^\\n\]*\\n\\+\[^\\n\]*) column$"
    if {[regsub -- $pattern $planted_array "\\1 $name" planted_array] != 1} {
        error "no column $bit in the array"
    }
}
lappend out $planted_array
lappend out [retarget $macro macro_split macro_screen xarr array_screen]

set fh [open $target w]
puts $fh "* Written by scripts/plant_open.tcl from spice/column.spice, array.spice and macro.spice:"
puts $fh "* a testbench copy of the macro with the defective cells [cycles::defects]"
puts $fh [join $out "\n\n"]
close $fh
