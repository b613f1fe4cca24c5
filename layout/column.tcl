# Fenmark column slice: sense amplifier, write driver, precharge with the MIM loads over the
# slice, reference cell and 16 bitcells, stacked bottom to top. Writes build/layout/column.gds.
drc off
snap internal
set here [file normalize [file dirname [info script]]]
source [file join $here array.tcl]
source [file join $here periphery.tcl]
file mkdir build/layout
cd build/layout

# STACK
set column_stack {
    sense_amp      0.00
    write_driver   9.70
    precharge     16.70
    mim_loads      0.00
    refcell       26.10
    bitcell_column 30.82
}

proc column_slice {} {
    global column_stack
    array_bitcell
    array_column
    array_refcell
    periph_sense_amp
    periph_write_driver
    periph_precharge
    periph_mim_loads

    periph_cell column
    foreach {cell y} $column_stack {
        box values 0 0 0 0
        getcell $cell child 0 0 parent 0 [periph_um $y]
    }

    # PCH_B
    # The sense amplifier's reset and the precharge share PCH_B. Two straps on metal2, one at
    # each edge, join the lines, so that BL and BLB see the same coupling to them.
    foreach x {0.40 7.60} {
        periph_box metal2 [expr {$x - 0.15}] 6.55 [expr {$x + 0.15}] 23.95
        periph_via1 $x 6.70
        periph_via1 $x 23.80
    }

    # PORTS
    column_ports
}

proc column_ports {} {
    foreach {name x1 x2} {BL 0.80 1.10 BLB 6.90 7.20 VDD 3.70 4.30 VSS 2.20 2.50} {
        periph_port $name metal2 $x1 0.00 $x2 0.30
    }
    foreach {name x1 x2} {SAT 3.00 3.30 SAC 4.70 5.00 D 5.94 6.20} {
        periph_port $name metal2 $x1 0.00 $x2 0.30
    }
    foreach {name y1 y2} {
        SAE 0.30 0.60  PCH_B 6.55 6.85  ISO_B 9.18 9.48
        WEN 13.15 13.45  WEN_B 15.89 16.19  TLOAD 19.55 19.85
        RWL 26.32 26.55  RWWL 30.40 30.55
    } {
        periph_port $name metal1 0.00 $y1 0.30 $y2
    }
    for {set word 0} {$word < 16} {incr word} {
        set y [expr {30.82 + [array_word_line_y $word]}]
        periph_port WL$word metal1 0.00 [expr {$y - 0.075}] 0.30 [expr {$y + 0.075}]
    }
}

column_slice
load column
gds write column.gds
quit -noprompt
