# CONSTANTS
set array_width 8.00
set array_height 1.06          ;# bitcell pitch, BL row at y 0 and supply row at the top
set array_words 16
set array_track_bl  {0.80 1.10}
set array_track_vss {2.20 2.50}
set array_track_vdd {3.70 4.30}
set array_ref_row_pitch 0.69     ;# refcell read rows
set array_ref_row_bottom 0.82    ;# centre of the lowest read row
set array_ref_read_left 0.74     ;# left end of every read row

# DRAWING HELPERS
proc array_um {value} {
    return [format %.3fum $value]
}

proc array_rect {layer x1 y1 x2 y2} {
    box values [array_um $x1] [array_um $y1] [array_um $x2] [array_um $y2]
    paint $layer
}

# Paints a rectangle and its mirror image about the slice centre.
proc array_pair {layer x1 y1 x2 y2} {
    global array_width
    array_rect $layer $x1 $y1 $x2 $y2
    array_rect $layer [expr {$array_width - $x2}] $y1 [expr {$array_width - $x1}] $y2
}

proc array_label {name layer x y} {
    box values [array_um $x] [array_um $y] [array_um $x] [array_um $y]
    label $name FreeSans 0.1um 0 0 0 center $layer
    port make
}

proc array_tracks {y1 y2} {
    global array_track_bl array_track_vss array_track_vdd
    array_pair metal2 [lindex $array_track_bl 0] $y1 [lindex $array_track_bl 1] $y2
    array_pair metal2 [lindex $array_track_vss 0] $y1 [lindex $array_track_vss 1] $y2
    array_rect metal2 [lindex $array_track_vdd 0] $y1 [lindex $array_track_vdd 1] $y2
}

# Starts a cell from nothing, even when an older copy was read from disk.
proc array_new_cell {name} {
    load $name -silent
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear
}

# The abutment box is given in lambda (0.01 um), as Magic reads FIXED_BBOX.
proc array_fix_bbox {x1 y1 x2 y2} {
    property FIXED_BBOX [format "%d %d %d %d" \
        [expr {round($x1 * 100)}] [expr {round($y1 * 100)}] \
        [expr {round($x2 * 100)}] [expr {round($y2 * 100)}]]
}

# STORAGE CELL
# Six devices with the access pair at the bottom (bitline contacts on y0) and
# the supply row on y0 + array_height, both shared with a mirrored neighbour.
# The cross-coupling is the only part that is not mirror symmetric: Q reaches
# the right gate through a poly tab in the centre, and QB reaches the left gate
# over a metal1 jumper low in the cell.
proc array_storage {y0 access_width access_length nwell_bottom} {
    set h $::array_height
    set top [expr {$y0 + $h}]
    set ndc_left [expr {max(0.88, 1.37 - $access_width + 0.04)}]

    # wells and diffusion
    array_rect nwell 2.18 [expr {$y0 + $nwell_bottom}] 5.82 [expr {$top + 0.385}]
    array_pair ndiff [expr {1.37 - $access_width}] [expr {$y0 - 0.145}] 1.37 [expr {$y0 + 0.60}]
    array_pair ndiff 0.43 [expr {$y0 + 0.52}] 1.69 [expr {$top + 0.145}]
    array_pair pdiff 2.36 [expr {$y0 + 0.315}] 3.62 [expr {$top + 0.145}]

    # taps, kept 0.27 um from every gate and diffusion
    array_pair psd 1.64 [expr {$y0 - 0.09}] 2.05 [expr {$y0 + 0.09}]
    array_rect nsd 3.89 [expr {$top - 0.205}] 4.10 [expr {$top + 0.205}]

    # access gates and their contacts
    array_pair poly 0.30 [expr {$y0 + 0.14}] 1.50 [expr {$y0 + 0.14 + $access_length}]
    array_pair poly 0.30 [expr {$y0 + 0.105}] 0.63 [expr {$y0 + 0.375}]
    array_pair pc 0.38 [expr {$y0 + 0.155}] 0.55 [expr {$y0 + 0.325}]

    # inverter gates
    array_pair poly 0.30 [expr {$y0 + 0.77}] 2.05 [expr {$y0 + 0.92}]
    array_pair poly 2.05 [expr {$y0 + 0.67}] 3.75 [expr {$y0 + 0.92}]

    # left gate (QB) down to its contact
    array_rect poly 1.80 [expr {$y0 + 0.275}] 2.13 [expr {$y0 + 0.92}]
    array_rect pc 1.88 [expr {$y0 + 0.325}] 2.05 [expr {$y0 + 0.495}]

    # right gate (Q) tab into the centre
    array_rect poly 4.155 [expr {$y0 + 0.30}] 4.305 [expr {$y0 + 0.92}]
    array_rect poly 3.835 [expr {$y0 + 0.105}] 4.305 [expr {$y0 + 0.375}]
    array_rect pc 3.915 [expr {$y0 + 0.155}] 4.085 [expr {$y0 + 0.325}]

    # local interconnect
    array_pair locali 0.30 [expr {$y0 + 0.155}] 0.63 [expr {$y0 + 0.33}]
    array_pair locali 0.80 [expr {$y0 - 0.085}] 1.37 [expr {$y0 + 0.085}]
    array_pair locali 1.68 [expr {$y0 - 0.085}] 2.01 [expr {$y0 + 0.085}]
    array_pair locali 0.80 [expr {$y0 + 0.375}] 1.37 [expr {$y0 + 0.545}]
    array_pair locali 1.20 [expr {$y0 + 0.375}] 1.37 [expr {$y0 + 0.835}]
    array_pair locali 1.20 [expr {$y0 + 0.665}] 2.51 [expr {$y0 + 0.835}]
    array_pair locali 2.32 [expr {$y0 + 0.375}] 3.66 [expr {$y0 + 0.545}]
    array_pair locali 2.32 [expr {$y0 + 0.375}] 2.51 [expr {$y0 + 0.835}]
    array_pair locali 0.39 [expr {$top - 0.085}] 1.03 [expr {$top + 0.085}]
    array_rect locali 2.68 [expr {$top - 0.085}] 5.32 [expr {$top + 0.085}]
    array_rect locali 1.80 [expr {$y0 + 0.30}] 2.13 [expr {$y0 + 0.495}]
    array_rect locali 3.66 [expr {$y0 + 0.375}] 4.165 [expr {$y0 + 0.545}]
    array_rect locali 3.835 [expr {$y0 + 0.155}] 4.165 [expr {$y0 + 0.545}]
    array_rect locali 4.34 [expr {$y0 + 0.30}] 4.59 [expr {$y0 + 0.545}]

    # diffusion and tap contacts
    array_pair ndc $ndc_left [expr {$y0 - 0.085}] 1.29 [expr {$y0 + 0.085}]
    array_pair ndc $ndc_left [expr {$y0 + 0.375}] 1.29 [expr {$y0 + 0.545}]
    array_pair ndc 0.47 [expr {$top - 0.085}] 0.95 [expr {$top + 0.085}]
    array_pair pdc 2.40 [expr {$y0 + 0.375}] 3.58 [expr {$y0 + 0.545}]
    array_pair pdc 2.76 [expr {$top - 0.085}] 3.58 [expr {$top + 0.085}]
    array_pair psc 1.76 [expr {$y0 - 0.085}] 1.93 [expr {$y0 + 0.085}]
    array_rect nsc 3.915 [expr {$top - 0.085}] 4.085 [expr {$top + 0.085}]

    # metal1: bitline and supply pads, QB jumper, word line and its drops
    array_pair metal1 0.79 [expr {$y0 - 0.13}] 1.30 [expr {$y0 + 0.13}]
    array_pair metal1 1.70 [expr {$y0 - 0.13}] 2.51 [expr {$y0 + 0.13}]
    array_rect metal1 1.82 [expr {$y0 + 0.27}] 2.11 [expr {$y0 + 0.50}]
    array_rect metal1 1.82 [expr {$y0 + 0.27}] 4.61 [expr {$y0 + 0.41}]
    array_rect metal1 4.32 [expr {$y0 + 0.27}] 4.61 [expr {$y0 + 0.50}]
    array_rect metal1 0.00 [expr {$y0 + 0.64}] $::array_width [expr {$top - 0.27}]
    array_pair metal1 0.32 [expr {$y0 + 0.125}] 0.61 [expr {$top - 0.27}]
    array_pair metal1 0.54 [expr {$top - 0.13}] 2.51 [expr {$top + 0.13}]
    array_rect metal1 3.70 [expr {$top - 0.13}] 4.30 [expr {$top + 0.13}]
    array_pair mcon 1.05 [expr {$y0 - 0.085}] 1.22 [expr {$y0 + 0.085}]
    array_pair mcon 1.76 [expr {$y0 - 0.085}] 1.93 [expr {$y0 + 0.085}]
    array_rect mcon 1.88 [expr {$y0 + 0.30}] 2.05 [expr {$y0 + 0.47}]
    array_rect mcon 4.38 [expr {$y0 + 0.30}] 4.55 [expr {$y0 + 0.47}]
    array_pair mcon 0.38 [expr {$y0 + 0.155}] 0.55 [expr {$y0 + 0.325}]
    array_pair mcon 0.60 [expr {$top - 0.085}] 0.77 [expr {$top + 0.085}]
    array_rect mcon 3.915 [expr {$top - 0.085}] 4.085 [expr {$top + 0.085}]

    # vias to the tracks
    array_pair via1 0.82 [expr {$y0 - 0.13}] 1.08 [expr {$y0 + 0.13}]
    array_pair via1 2.22 [expr {$y0 - 0.13}] 2.48 [expr {$y0 + 0.13}]
    array_pair via1 2.22 [expr {$top - 0.13}] 2.48 [expr {$top + 0.13}]
    array_rect via1 3.87 [expr {$top - 0.13}] 4.13 [expr {$top + 0.13}]
}

# Centre of the word-line metal1 above the bitline row.
proc array_word_line_centre {} {
    return [expr {(0.64 + $::array_height - 0.27) / 2}]
}

# BITCELL
# The tracks overhang the cell by 0.16 um so that the vias on the shared rows
# keep their metal2 enclosure when the cell stands alone.
proc array_bitcell {} {
    set h $::array_height
    array_new_cell bitcell
    array_storage 0 0.63 0.18 0
    array_tracks -0.16 [expr {$h + 0.16}]

    array_label BL metal2 0.95 [expr {$h / 2}]
    array_label BLB metal2 7.05 [expr {$h / 2}]
    array_label VDD metal2 4.00 [expr {$h / 2}]
    array_label VSS metal2 2.35 [expr {$h / 2}]
    array_label VSS metal2 5.65 [expr {$h / 2}]
    array_label WL metal1 0.15 [array_word_line_centre]
    array_fix_bbox 0 0 $::array_width $h
    save bitcell
}

# COLUMN
# Even words are flipped so that each pair shares its bitline row, and the
# column starts and ends on a supply row.
proc array_word_line_y {word} {
    set h $::array_height
    set centre [array_word_line_centre]
    if {$word % 2} {
        return [expr {$word * $h + $centre}]
    }
    return [expr {($word + 1) * $h - $centre}]
}

proc array_column {} {
    set h $::array_height
    array_new_cell bitcell_column
    for {set word 0} {$word < $::array_words} {incr word} {
        set y [expr {$word * $h}]
        if {$word % 2} {
            getcell bitcell child 0 0 parent 0 [array_um $y]
        } else {
            getcell bitcell v child 0 [array_um $h] parent 0 [array_um $y]
        }
        identify word$word
        select clear
    }

    for {set word 0} {$word < $::array_words} {incr word} {
        set y [array_word_line_y $word]
        array_rect metal1 0.00 [expr {$y - 0.07}] 0.30 [expr {$y + 0.07}]
        array_label WL$word metal1 0.15 $y
    }
    set y [expr {$::array_words * $h / 2}]
    foreach {name x1 x2} {BL 0.80 1.10 VSS 2.20 2.50 VDD 3.70 4.30 VSS 5.50 5.80 BLB 6.90 7.20} {
        array_rect metal2 $x1 [expr {$y - 0.20}] $x2 [expr {$y + 0.20}]
        array_label $name metal2 [expr {($x1 + $x2) / 2}] $y
    }
    array_fix_bbox 0 0 $::array_width [expr {$::array_words * $h}]
    save bitcell_column
}

# REFERENCE CELL
# The storage cell sits at the top, its supply row shared with word 0.  Below
# it the two read stacks lie under one RWL gate 4 um long: rows from the
# bottom are BL-RQ, RQ-Q, BLB-RQB and RQB-QB, so the second stack is the
# first moved up by two rows.

proc array_read_row {centre} {
    set left $::array_ref_read_left
    set right [expr {$left + 4.57}]
    array_rect ndiff $left [expr {$centre - 0.21}] $right [expr {$centre + 0.21}]
    array_rect ndc [expr {$left + 0.06}] [expr {$centre - 0.17}] [expr {$left + 0.23}] [expr {$centre + 0.17}]
    array_rect ndc [expr {$right - 0.23}] [expr {$centre - 0.17}] [expr {$right - 0.06}] [expr {$centre + 0.17}]
    array_rect locali [expr {$left - 0.02}] [expr {$centre - 0.17}] [expr {$left + 0.31}] [expr {$centre + 0.17}]
}

proc array_read_stack {bottom} {
    set right [expr {$::array_ref_read_left + 4.57}]
    set top [expr {$bottom + $::array_ref_row_pitch}]
    array_read_row $bottom
    array_read_row $top
    array_rect locali [expr {$right - 0.31}] [expr {$bottom - 0.17}] [expr {$right + 0.02}] [expr {$top + 0.17}]
}

proc array_refcell {} {
    set h $::array_height
    set pitch $::array_ref_row_pitch
    set left $::array_ref_read_left
    set row1 $::array_ref_row_bottom
    set row2 [expr {$row1 + $pitch}]
    set row3 [expr {$row1 + 2 * $pitch}]
    set row4 [expr {$row1 + 3 * $pitch}]
    set storage [expr {$row4 + 0.77}]
    set top [expr {$storage + $h}]

    array_new_cell refcell
    array_storage $storage 0.42 0.15 0.135

    # read stacks and their gate
    array_read_stack $row1
    array_read_stack $row3
    array_rect poly [expr {$left + 0.285}] [expr {$row1 - 0.62}] [expr {$left + 4.285}] [expr {$row4 + 0.34}]
    array_rect locali [expr {$left + 0.285}] [expr {$row1 - 0.57}] [expr {$left + 4.285}] [expr {$row1 - 0.40}]
    array_rect pc [expr {$left + 0.365}] [expr {$row1 - 0.57}] [expr {$left + 4.205}] [expr {$row1 - 0.40}]
    array_rect mcon [expr {$left + 0.365}] [expr {$row1 - 0.57}] [expr {$left + 4.205}] [expr {$row1 - 0.40}]
    array_rect metal1 0.00 [expr {$row1 - 0.60}] $::array_width [expr {$row1 - 0.37}]

    # Q down the left edge to the second row, QB across to the fourth row
    array_rect locali 2.32 [expr {$storage - 0.425}] 2.49 [expr {$storage + 0.545}]
    array_rect locali 0.30 [expr {$storage - 0.425}] 2.49 [expr {$storage - 0.255}]
    array_rect locali 0.30 [expr {$row2 - 0.085}] 0.47 [expr {$storage - 0.255}]
    array_rect locali 0.30 [expr {$row2 - 0.085}] [expr {$left + 0.31}] [expr {$row2 + 0.085}]
    array_rect locali 4.34 [expr {$row4 - 0.085}] 4.59 [expr {$storage + 0.545}]
    array_rect locali [expr {$left - 0.02}] [expr {$row4 - 0.085}] 4.59 [expr {$row4 + 0.085}]

    # first row to BL, third row to BLB
    array_rect mcon [expr {$left + 0.06}] [expr {$row1 - 0.085}] [expr {$left + 0.23}] [expr {$row1 + 0.085}]
    array_rect metal1 [expr {$left}] [expr {$row1 - 0.13}] 1.11 [expr {$row1 + 0.13}]
    array_rect via1 0.82 [expr {$row1 - 0.13}] 1.08 [expr {$row1 + 0.13}]
    array_rect mcon [expr {$left + 0.06}] [expr {$row3 - 0.085}] [expr {$left + 0.23}] [expr {$row3 + 0.085}]
    array_rect metal1 [expr {$left}] [expr {$row3 - 0.13}] 7.21 [expr {$row3 + 0.13}]
    array_rect via1 6.92 [expr {$row3 - 0.13}] 7.18 [expr {$row3 + 0.13}]

    array_tracks 0 [expr {$top + 0.16}]
    set y [expr {$storage / 2}]
    array_label BL metal2 0.95 $y
    array_label BLB metal2 7.05 $y
    array_label VDD metal2 4.00 $y
    array_label VSS metal2 2.35 $y
    array_label VSS metal2 5.65 $y
    array_label RWL metal1 0.15 [expr {$row1 - 0.485}]
    array_label RWWL metal1 0.15 [expr {$storage + [array_word_line_centre]}]
    array_fix_bbox 0 0 $::array_width $top
    save refcell
}
