drc off
snap internal
file mkdir build/layout
cd build/layout

# BITCELLS AND REFERENCE CELL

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
proc slice_um {value} {
    return [format %.3fum $value]
}

proc slice_box {layer x1 y1 x2 y2} {
    box values [slice_um $x1] [slice_um $y1] [slice_um $x2] [slice_um $y2]
    paint $layer
}

# Paints a rectangle and its mirror image about the slice centre.
proc array_pair {layer x1 y1 x2 y2} {
    global array_width
    slice_box $layer $x1 $y1 $x2 $y2
    slice_box $layer [expr {$array_width - $x2}] $y1 [expr {$array_width - $x1}] $y2
}

proc array_label {name layer x y} {
    box values [slice_um $x] [slice_um $y] [slice_um $x] [slice_um $y]
    label $name FreeSans 0.1um 0 0 0 center $layer
    port make
}

proc array_tracks {y1 y2} {
    global array_track_bl array_track_vss array_track_vdd
    array_pair metal2 [lindex $array_track_bl 0] $y1 [lindex $array_track_bl 1] $y2
    array_pair metal2 [lindex $array_track_vss 0] $y1 [lindex $array_track_vss 1] $y2
    slice_box metal2 [lindex $array_track_vdd 0] $y1 [lindex $array_track_vdd 1] $y2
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
    slice_box nwell 2.18 [expr {$y0 + $nwell_bottom}] 5.82 [expr {$top + 0.385}]
    array_pair ndiff [expr {1.37 - $access_width}] [expr {$y0 - 0.145}] 1.37 [expr {$y0 + 0.60}]
    array_pair ndiff 0.43 [expr {$y0 + 0.52}] 1.69 [expr {$top + 0.145}]
    array_pair pdiff 2.36 [expr {$y0 + 0.315}] 3.62 [expr {$top + 0.145}]

    # taps, kept 0.27 um from every gate and diffusion
    array_pair psd 1.64 [expr {$y0 - 0.09}] 2.05 [expr {$y0 + 0.09}]
    slice_box nsd 3.89 [expr {$top - 0.205}] 4.10 [expr {$top + 0.205}]

    # access gates and their contacts
    array_pair poly 0.30 [expr {$y0 + 0.14}] 1.50 [expr {$y0 + 0.14 + $access_length}]
    array_pair poly 0.30 [expr {$y0 + 0.105}] 0.63 [expr {$y0 + 0.375}]
    array_pair pc 0.38 [expr {$y0 + 0.155}] 0.55 [expr {$y0 + 0.325}]

    # inverter gates
    array_pair poly 0.30 [expr {$y0 + 0.77}] 2.05 [expr {$y0 + 0.92}]
    array_pair poly 2.05 [expr {$y0 + 0.67}] 3.75 [expr {$y0 + 0.92}]

    # left gate (QB) down to its contact
    slice_box poly 1.80 [expr {$y0 + 0.275}] 2.13 [expr {$y0 + 0.92}]
    slice_box pc 1.88 [expr {$y0 + 0.325}] 2.05 [expr {$y0 + 0.495}]

    # right gate (Q) tab into the centre
    slice_box poly 4.155 [expr {$y0 + 0.30}] 4.305 [expr {$y0 + 0.92}]
    slice_box poly 3.835 [expr {$y0 + 0.105}] 4.305 [expr {$y0 + 0.375}]
    slice_box pc 3.915 [expr {$y0 + 0.155}] 4.085 [expr {$y0 + 0.325}]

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
    slice_box locali 2.68 [expr {$top - 0.085}] 5.32 [expr {$top + 0.085}]
    slice_box locali 1.80 [expr {$y0 + 0.30}] 2.13 [expr {$y0 + 0.495}]
    slice_box locali 3.66 [expr {$y0 + 0.375}] 4.165 [expr {$y0 + 0.545}]
    slice_box locali 3.835 [expr {$y0 + 0.155}] 4.165 [expr {$y0 + 0.545}]
    slice_box locali 4.34 [expr {$y0 + 0.30}] 4.59 [expr {$y0 + 0.545}]

    # diffusion and tap contacts
    array_pair ndc $ndc_left [expr {$y0 - 0.085}] 1.29 [expr {$y0 + 0.085}]
    array_pair ndc $ndc_left [expr {$y0 + 0.375}] 1.29 [expr {$y0 + 0.545}]
    array_pair ndc 0.47 [expr {$top - 0.085}] 0.95 [expr {$top + 0.085}]
    array_pair pdc 2.40 [expr {$y0 + 0.375}] 3.58 [expr {$y0 + 0.545}]
    array_pair pdc 2.76 [expr {$top - 0.085}] 3.58 [expr {$top + 0.085}]
    array_pair psc 1.76 [expr {$y0 - 0.085}] 1.93 [expr {$y0 + 0.085}]
    slice_box nsc 3.915 [expr {$top - 0.085}] 4.085 [expr {$top + 0.085}]

    # metal1: bitline and supply pads, QB jumper, word line and its drops
    array_pair metal1 0.79 [expr {$y0 - 0.13}] 1.30 [expr {$y0 + 0.13}]
    array_pair metal1 1.70 [expr {$y0 - 0.13}] 2.51 [expr {$y0 + 0.13}]
    slice_box metal1 1.82 [expr {$y0 + 0.27}] 2.11 [expr {$y0 + 0.50}]
    slice_box metal1 1.82 [expr {$y0 + 0.27}] 4.61 [expr {$y0 + 0.41}]
    slice_box metal1 4.32 [expr {$y0 + 0.27}] 4.61 [expr {$y0 + 0.50}]
    slice_box metal1 0.00 [expr {$y0 + 0.64}] $::array_width [expr {$top - 0.27}]
    array_pair metal1 0.32 [expr {$y0 + 0.125}] 0.61 [expr {$top - 0.27}]
    array_pair metal1 0.54 [expr {$top - 0.13}] 2.51 [expr {$top + 0.13}]
    slice_box metal1 3.70 [expr {$top - 0.13}] 4.30 [expr {$top + 0.13}]
    array_pair mcon 1.05 [expr {$y0 - 0.085}] 1.22 [expr {$y0 + 0.085}]
    array_pair mcon 1.76 [expr {$y0 - 0.085}] 1.93 [expr {$y0 + 0.085}]
    slice_box mcon 1.88 [expr {$y0 + 0.30}] 2.05 [expr {$y0 + 0.47}]
    slice_box mcon 4.38 [expr {$y0 + 0.30}] 4.55 [expr {$y0 + 0.47}]
    array_pair mcon 0.38 [expr {$y0 + 0.155}] 0.55 [expr {$y0 + 0.325}]
    array_pair mcon 0.60 [expr {$top - 0.085}] 0.77 [expr {$top + 0.085}]
    slice_box mcon 3.915 [expr {$top - 0.085}] 4.085 [expr {$top + 0.085}]

    # vias to the tracks
    array_pair via1 0.82 [expr {$y0 - 0.13}] 1.08 [expr {$y0 + 0.13}]
    array_pair via1 2.22 [expr {$y0 - 0.13}] 2.48 [expr {$y0 + 0.13}]
    array_pair via1 2.22 [expr {$top - 0.13}] 2.48 [expr {$top + 0.13}]
    slice_box via1 3.87 [expr {$top - 0.13}] 4.13 [expr {$top + 0.13}]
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
            getcell bitcell child 0 0 parent 0 [slice_um $y]
        } else {
            getcell bitcell v child 0 [slice_um $h] parent 0 [slice_um $y]
        }
        identify word$word
        select clear
    }

    for {set word 0} {$word < $::array_words} {incr word} {
        set y [array_word_line_y $word]
        slice_box metal1 0.00 [expr {$y - 0.07}] 0.30 [expr {$y + 0.07}]
        array_label WL$word metal1 0.15 $y
    }
    set y [expr {$::array_words * $h / 2}]
    foreach {name x1 x2} {BL 0.80 1.10 VSS 2.20 2.50 VDD 3.70 4.30 VSS 5.50 5.80 BLB 6.90 7.20} {
        slice_box metal2 $x1 [expr {$y - 0.20}] $x2 [expr {$y + 0.20}]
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
    slice_box ndiff $left [expr {$centre - 0.21}] $right [expr {$centre + 0.21}]
    slice_box ndc [expr {$left + 0.06}] [expr {$centre - 0.17}] [expr {$left + 0.23}] [expr {$centre + 0.17}]
    slice_box ndc [expr {$right - 0.23}] [expr {$centre - 0.17}] [expr {$right - 0.06}] [expr {$centre + 0.17}]
    slice_box locali [expr {$left - 0.02}] [expr {$centre - 0.17}] [expr {$left + 0.31}] [expr {$centre + 0.17}]
}

proc array_read_stack {bottom} {
    set right [expr {$::array_ref_read_left + 4.57}]
    set top [expr {$bottom + $::array_ref_row_pitch}]
    array_read_row $bottom
    array_read_row $top
    slice_box locali [expr {$right - 0.31}] [expr {$bottom - 0.17}] [expr {$right + 0.02}] [expr {$top + 0.17}]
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
    slice_box poly [expr {$left + 0.285}] [expr {$row1 - 0.62}] [expr {$left + 4.285}] [expr {$row4 + 0.34}]
    slice_box locali [expr {$left + 0.285}] [expr {$row1 - 0.57}] [expr {$left + 4.285}] [expr {$row1 - 0.40}]
    slice_box pc [expr {$left + 0.365}] [expr {$row1 - 0.57}] [expr {$left + 4.205}] [expr {$row1 - 0.40}]
    slice_box mcon [expr {$left + 0.365}] [expr {$row1 - 0.57}] [expr {$left + 4.205}] [expr {$row1 - 0.40}]
    slice_box metal1 0.00 [expr {$row1 - 0.60}] $::array_width [expr {$row1 - 0.37}]

    # Q down the left edge to the second row, QB across to the fourth row
    slice_box locali 2.32 [expr {$storage - 0.425}] 2.49 [expr {$storage + 0.545}]
    slice_box locali 0.30 [expr {$storage - 0.425}] 2.49 [expr {$storage - 0.255}]
    slice_box locali 0.30 [expr {$row2 - 0.085}] 0.47 [expr {$storage - 0.255}]
    slice_box locali 0.30 [expr {$row2 - 0.085}] [expr {$left + 0.31}] [expr {$row2 + 0.085}]
    slice_box locali 4.34 [expr {$row4 - 0.085}] 4.59 [expr {$storage + 0.545}]
    slice_box locali [expr {$left - 0.02}] [expr {$row4 - 0.085}] 4.59 [expr {$row4 + 0.085}]

    # first row to BL, third row to BLB
    slice_box mcon [expr {$left + 0.06}] [expr {$row1 - 0.085}] [expr {$left + 0.23}] [expr {$row1 + 0.085}]
    slice_box metal1 [expr {$left}] [expr {$row1 - 0.13}] 1.11 [expr {$row1 + 0.13}]
    slice_box via1 0.82 [expr {$row1 - 0.13}] 1.08 [expr {$row1 + 0.13}]
    slice_box mcon [expr {$left + 0.06}] [expr {$row3 - 0.085}] [expr {$left + 0.23}] [expr {$row3 + 0.085}]
    slice_box metal1 [expr {$left}] [expr {$row3 - 0.13}] 7.21 [expr {$row3 + 0.13}]
    slice_box via1 6.92 [expr {$row3 - 0.13}] 7.18 [expr {$row3 + 0.13}]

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

# PERIPHERY

# CONSTANTS
set periph_width 8.00
set periph_tracks {BL {0.80 1.10} BLB {6.90 7.20} VDD {3.70 4.30} VSS {2.20 2.50} VSS {5.50 5.80}}
set periph_sa_height 9.70
set periph_wd_height 7.00
set periph_pc_height 9.40
set periph_sat_x {3.00 3.30}
set periph_sac_x {4.70 5.00}
set periph_d_x {5.94 6.20}
set periph_pc_y [expr {$periph_sa_height + $periph_wd_height}]
set periph_mim_x 0.42
set periph_mim_y 0.14                ;# plate enclosure from the slice's bottom edge
set periph_mim_width 7.16            ;# capm.2a of 0.84 to the next slice's load
set periph_mim_length 24.335         ;# 174.24 um2 at that width
set periph_mim_landing_x 1.785       ;# CTL; CTLB at the mirror image
set periph_mim_landing_y [expr {$periph_mim_y + $periph_mim_length + 1.34 + 0.17}]   ;# capm.11 above the CTL load

# PRIMITIVES
proc periph_port {name layer x1 y1 x2 y2} {
    box values [slice_um $x1] [slice_um $y1] [slice_um $x2] [slice_um $y2]
    label $name c $layer
    port make
}

# Horizontal diffusion strip with vertical gates. Items are "c" for a
# contact or a gate length; two gates in a row share plain diffusion.
proc periph_strip {type x0 y0 w items} {
    switch $type {
        n    {set diff ndiff; set cont ndc; set fet ""}
        nlvt {set diff ndiff; set cont ndc; set fet nfetlvt}
        p    {set diff pdiff; set cont pdc; set fet ""}
        plvt {set diff pdiff; set cont pdc; set fet pfetlvt}
    }
    set x $x0
    set prev ""
    set spans {}
    foreach item $items {
        if {$item eq "c"} {
            set x [expr {$x + 0.06}]
            lappend spans [list $x [expr {$x + 0.17}]]
            set x [expr {$x + 0.17}]
        } else {
            if {$prev eq "c" || $prev eq ""} {
                set x [expr {$x + 0.06}]
            } else {
                set x [expr {$x + 0.25}]
            }
            lappend spans [list $x [expr {$x + $item}]]
            set x [expr {$x + $item}]
        }
        set prev $item
    }
    set x1 [expr {$x + 0.06}]
    set y1 [expr {$y0 + $w}]
    slice_box $diff $x0 $y0 $x1 $y1
    foreach item $items span $spans {
        lassign $span a b
        if {$item eq "c"} {
            slice_box $cont $a [expr {$y0 + 0.04}] $b [expr {$y1 - 0.04}]
            slice_box li $a [expr {$y0 - 0.04}] $b [expr {$y1 + 0.04}]
        } else {
            slice_box poly $a [expr {$y0 - 0.13}] $b [expr {$y1 + 0.13}]
            if {$fet ne ""} {
                slice_box $fet $a $y0 $b $y1
            }
        }
    }
}

# Contact or via centred on (x, y): each entry is a layer with its half width and half height.
proc periph_centred {x y shapes} {
    foreach {layer dx dy} $shapes {
        slice_box $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

proc periph_pc {x y} {
    periph_centred $x $y {poly 0.135 0.165 li 0.085 0.165 pc 0.085 0.085}
}

proc periph_mcon {x y} {
    periph_centred $x $y {li 0.085 0.165 metal1 0.115 0.145 mcon 0.085 0.085}
}

proc periph_via1 {x y} {
    periph_centred $x $y {metal1 0.13 0.16 metal2 0.13 0.16 via1 0.13 0.13}
}

proc periph_via2 {x y} {
    periph_centred $x $y {metal2 0.14 0.185 metal3 0.17 0.17 via2 0.14 0.14}
}

proc periph_via3 {x y} {
    periph_centred $x $y {metal3 0.17 0.17 metal4 0.17 0.17 via3 0.16 0.16}
}

# Tap with one contact column under li
proc periph_tap {type x1 y1 x2 y2} {
    if {$type eq "n"} {
        set tap nsd; set cont nsc
    } else {
        set tap psd; set cont psc
    }
    slice_box $tap $x1 $y1 $x2 $y2
    set xc [expr {($x1 + $x2) / 2.0}]
    slice_box $cont [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
    slice_box li [expr {$xc - 0.085}] [expr {$y1 + 0.04}] [expr {$xc + 0.085}] [expr {$y2 - 0.04}]
}

# Supply and bitline tracks on metal2, over the whole block height
proc periph_tracks {height} {
    global periph_tracks
    foreach {name span} $periph_tracks {
        lassign $span x1 x2
        slice_box metal2 $x1 0 $x2 $height
    }
}

proc periph_track_ports {height} {
    global periph_tracks
    foreach {name span} $periph_tracks {
        lassign $span x1 x2
        periph_port $name metal2 $x1 [expr {$height - 0.30}] $x2 $height
    }
}

proc periph_line {name y1 y2} {
    global periph_width
    slice_box metal1 0 $y1 $periph_width $y2
    periph_port $name metal1 0 $y1 0.30 $y2
}

# A new cell is made in memory first, because the kit's SRAM library on the
# search path holds cells named sense_amp and write_driver, and load would
# bring those in along with their GDS.
proc periph_cell {name} {
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        cellname create $name
    }
    load $name
    select top cell
    erase *
    box values 0 0 0 0
}

# SENSE AMPLIFIER
proc periph_sense_amp {} {
    global periph_sa_height periph_sat_x periph_sac_x periph_d_x
    periph_cell sense_amp
    set h $periph_sa_height

    # enable pair, two fingers of MNE around the shared tail
    periph_strip n 3.415 1.00 1.00 {c 0.15 c 0.15 c}
    slice_box poly 3.705 0.28 4.295 0.87
    periph_pc 4.00 0.45
    periph_mcon 4.00 0.45
    periph_line SAE 0.30 0.60

    # substrate ties under the VSS tracks
    foreach x {2.35 5.65} {
        periph_tap p [expr {$x - 0.25}] 1.00 [expr {$x + 0.25}] 2.00
        periph_mcon $x 1.50
        periph_via1 $x 1.50
    }
    slice_box li 2.265 1.40 3.645 1.60
    slice_box li 4.355 1.40 5.735 1.60

    # tail from the enable pair up to the latch
    slice_box li 3.915 1.00 4.085 2.50

    # latch nfets MNT and MNC
    periph_strip n 3.365 2.50 1.50 {c 0.20 c 0.20 c}
    # latch pfets MPT and MPC
    periph_strip p 3.415 5.20 0.84 {c 0.15 c 0.15 c}

    # gate columns, cross-coupled between the nfets and the pfets; SAT's
    # column is contacted low and SAC's high, so the two wires are alike
    slice_box poly 3.705 4.00 3.855 5.20
    slice_box poly 4.145 4.00 4.295 5.20
    slice_box poly 3.655 4.00 3.855 4.21
    slice_box poly 4.145 4.00 4.345 4.21
    slice_box poly 4.145 4.21 4.635 4.54
    slice_box poly 3.365 4.66 3.855 4.99
    periph_pc 4.50 4.375
    periph_mcon 4.50 4.375
    slice_box metal1 3.00 4.23 4.615 4.52
    periph_via1 3.15 4.375
    periph_pc 3.50 4.825
    periph_mcon 3.50 4.825
    slice_box metal1 3.385 4.68 5.00 4.97
    periph_via1 4.85 4.825

    # latch drains to the SAT and SAC spines
    periph_mcon 3.51 3.25
    slice_box metal1 3.00 3.105 3.625 3.395
    periph_via1 3.15 3.25
    periph_mcon 4.49 3.25
    slice_box metal1 4.375 3.105 5.00 3.395
    periph_via1 4.85 3.25
    periph_mcon 3.56 5.62
    slice_box metal1 3.00 5.475 3.675 5.765
    periph_via1 3.15 5.62
    periph_mcon 4.44 5.62
    slice_box metal1 4.325 5.475 5.00 5.765
    periph_via1 4.85 5.62
    periph_mcon 4.00 5.62
    periph_via1 4.00 5.62

    # reset pfets MRT, MRE and MRC
    periph_line SAR_B 6.55 6.85
    slice_box poly 3.485 6.54 4.515 6.97
    periph_pc 4.00 6.705
    periph_mcon 4.00 6.705
    periph_strip p 3.195 7.1 0.42 {c 0.15 c 0.15 c 0.15 c}
    periph_mcon 3.78 7.31
    slice_box metal1 3.00 7.165 3.895 7.455
    periph_via1 3.15 7.31
    periph_mcon 4.22 7.31
    slice_box metal1 4.105 7.165 5.00 7.455
    periph_via1 4.85 7.31
    slice_box li 3.255 7.48 3.425 7.98
    slice_box li 4.575 7.48 4.745 7.98
    slice_box li 3.255 7.75 4.745 8.06
    slice_box li 3.915 7.95 4.085 8.25
    periph_mcon 4.00 7.895
    periph_via1 4.00 7.895

    # isolation pfets MIT and MIC
    periph_strip p 1.94 8.1 0.84 {c 0.25 c}
    periph_strip p 5.23 8.1 0.84 {c 0.25 c}
    periph_mcon 2.085 8.52
    slice_box metal1 0.80 8.375 2.20 8.665
    periph_via1 0.95 8.52
    periph_mcon 2.625 8.52
    slice_box metal1 2.51 8.375 3.30 8.665
    periph_via1 3.15 8.52
    periph_mcon 5.375 8.52
    slice_box metal1 4.70 8.375 5.49 8.665
    periph_via1 4.85 8.52
    periph_mcon 5.915 8.52
    slice_box metal1 5.80 8.375 7.20 8.665
    periph_via1 7.05 8.52
    slice_box poly 2.23 8.94 2.48 9.49
    slice_box poly 5.52 8.94 5.77 9.49
    periph_pc 2.355 9.33
    periph_mcon 2.355 9.33
    periph_pc 5.645 9.33
    periph_mcon 5.645 9.33
    periph_line ISO_B 9.18 9.48

    # nwell tie between the isolation devices
    periph_tap n 3.65 8.1 4.35 8.94
    periph_mcon 4.00 8.52
    periph_via1 4.00 8.52
    slice_box nwell 1.30 4.60 6.70 9.15

    # SAT and SAC spines leave the bottom edge; D only passes through
    lassign $periph_sat_x x1 x2
    slice_box metal2 $x1 0 $x2 8.70
    periph_port SAT metal2 $x1 0 $x2 0.30
    lassign $periph_sac_x x1 x2
    slice_box metal2 $x1 0 $x2 8.70
    periph_port SAC metal2 $x1 0 $x2 0.30
    lassign $periph_d_x x1 x2
    slice_box metal2 $x1 0 $x2 $h

    # D toggles at the clock edge while the bitlines may already float, so it
    # is screened from BLB by a VSS strip; BL gets the same strip
    foreach {x1 x2 xv} {1.24 1.60 1.42 6.40 6.76 6.58} {
        slice_box metal2 $x1 0 $x2 $h
        periph_via1 $xv 1.50
    }
    slice_box metal1 1.29 1.34 2.48 1.66
    slice_box metal1 5.52 1.34 6.71 1.66
    periph_tracks $h
    periph_track_ports $h
}

# WRITE DRIVER
proc periph_write_driver {} {
    global periph_wd_height periph_d_x
    periph_cell write_driver
    set h $periph_wd_height

    # D from the bottom edge to the inverter and MDR
    lassign $periph_d_x x1 x2
    slice_box metal2 $x1 0 $x2 0.61
    periph_port D metal2 $x1 0 $x2 0.30
    periph_via1 6.07 0.45
    slice_box metal1 4.385 0.30 6.20 0.60

    # pull-down stacks MENL, MDL and MDR, MENR around a shared VSS contact
    periph_strip n 3.015 1.30 1.50 {c 0.15 0.15 c 0.15 0.15 c}
    slice_box poly 3.705 0.735 3.855 1.30
    periph_pc 3.80 0.90
    periph_mcon 3.80 0.90
    slice_box poly 4.145 0.285 4.295 1.30
    slice_box poly 4.145 0.285 4.635 0.615
    periph_pc 4.50 0.45
    periph_mcon 4.50 0.45

    # input inverter MNI and MPI
    periph_strip n 5.505 1.30 0.42 {c 0.15 c}
    slice_box poly 5.795 0.285 5.945 1.30
    slice_box poly 5.565 0.285 5.945 0.615
    periph_pc 5.70 0.45
    periph_mcon 5.70 0.45
    periph_mcon 5.65 1.51
    periph_via1 5.65 1.51
    periph_strip p 5.505 4.55 0.42 {c 0.25 c}
    slice_box poly 5.795 1.70 5.945 4.55
    slice_box li 6.005 0.735 6.175 4.60
    slice_box li 6.005 4.45 6.275 5.01
    periph_mcon 6.09 0.90
    slice_box metal1 3.685 0.75 6.205 1.05

    # bitline contacts of the pull-down stacks
    periph_mcon 3.16 2.50
    slice_box metal1 0.80 2.355 3.275 2.645
    periph_via1 0.95 2.50
    periph_mcon 4.84 2.50
    slice_box metal1 4.725 2.355 7.20 2.645
    periph_via1 7.05 2.50

    # VSS contact and substrate tie to both VSS tracks
    periph_tap p 2.10 1.30 2.60 2.80
    slice_box li 3.915 2.80 4.085 3.18
    slice_box li 2.265 2.70 2.435 3.18
    slice_box li 2.265 3.01 5.735 3.18
    periph_mcon 2.35 3.095
    periph_via1 2.35 3.095
    periph_mcon 5.65 3.095
    periph_via1 5.65 3.095

    # enable gates
    slice_box poly 3.305 2.80 3.455 3.60
    slice_box poly 4.545 2.80 4.695 3.60
    periph_pc 3.38 3.60
    periph_mcon 3.38 3.60
    periph_pc 4.62 3.60
    periph_mcon 4.62 3.60
    periph_line WEN 3.45 3.75

    # cross-coupled holders MXL, MEPL and MXR, MEPR around a shared VDD contact
    periph_strip p 2.815 4.55 0.42 {c 0.25 0.25 c 0.25 0.25 c}
    periph_mcon 2.96 4.76
    slice_box metal1 0.80 4.615 3.075 4.905
    periph_via1 0.95 4.76
    periph_mcon 4.00 4.76
    periph_via1 4.00 4.76
    periph_mcon 5.04 4.76
    slice_box metal1 4.925 4.615 7.20 4.905
    periph_via1 7.05 4.76

    # MXR gate from BL below the strip, MXL gate from BLB above it
    slice_box poly 4.145 3.975 4.395 4.55
    periph_pc 4.27 4.14
    periph_mcon 4.27 4.14
    slice_box metal1 0.80 3.995 4.385 4.285
    periph_via1 0.95 4.14
    slice_box poly 3.605 4.97 3.855 5.345
    periph_pc 3.73 5.345
    periph_mcon 3.73 5.345
    slice_box metal1 3.615 5.20 7.20 5.49
    periph_via1 7.05 5.345

    # VDD for MPI and the nwell tie
    slice_box li 5.565 5.00 5.735 6.00
    slice_box li 3.915 5.75 5.735 6.00
    periph_mcon 4.00 5.835
    periph_via1 4.00 5.835
    periph_tap n 5.05 5.55 5.45 6.00
    slice_box nwell 0.70 3.20 7.30 6.30

    # write enable gates of the pfets
    slice_box poly 3.105 4.97 3.355 6.335
    slice_box poly 4.645 4.97 4.895 6.335
    periph_pc 3.23 6.335
    periph_mcon 3.23 6.335
    periph_pc 4.77 6.335
    periph_mcon 4.77 6.335
    periph_line WEN_B 6.19 6.49

    periph_tracks $h
    periph_track_ports $h
}

# PRECHARGE
proc periph_precharge {} {
    global periph_pc_height periph_width periph_mim_landing_x
    periph_cell precharge
    set h $periph_pc_height

    # load switch nfets MTN and MTNB, local inverter nfet MIN
    periph_strip nlvt 1.00 0.60 2.00 {c 0.15 c}
    periph_strip nlvt 6.27 0.60 2.00 {c 0.15 c}
    periph_strip n 3.60 2.18 0.42 {c 0.15 c}
    periph_mcon 1.145 2.00
    slice_box metal1 0.82 1.84 1.26 2.16
    periph_via1 0.95 2.00
    periph_mcon 6.855 2.00
    slice_box metal1 6.74 1.84 7.18 2.16
    periph_via1 7.05 2.00

    # substrate ties and MIN source
    foreach x {2.35 5.65} {
        periph_tap p [expr {$x - 0.25}] 0.60 [expr {$x + 0.25}] 2.00
        periph_mcon $x 1.30
        periph_via1 $x 1.30
    }
    periph_mcon 4.185 2.39
    slice_box metal1 4.07 2.245 5.78 2.535
    periph_via1 5.65 2.39

    # TLOAD gates
    slice_box poly 1.29 2.60 1.44 3.00
    periph_pc 1.245 3.00
    periph_mcon 1.245 3.00
    slice_box poly 6.56 2.60 6.71 3.00
    periph_pc 6.755 3.00
    periph_mcon 6.755 3.00
    slice_box poly 1.73 3.00 1.98 3.40
    periph_pc 1.925 3.00
    periph_mcon 1.925 3.00
    slice_box poly 6.02 3.00 6.27 3.40
    periph_pc 6.075 3.00
    periph_mcon 6.075 3.00
    slice_box poly 3.89 2.60 4.04 3.40
    slice_box poly 3.89 2.835 4.22 3.27
    periph_pc 4.085 3.00
    periph_mcon 4.085 3.00
    slice_box metal1 0 2.85 8.00 3.15

    # hold pfets MHL and MHLB, local inverter pfet MIP
    periph_strip p 1.44 3.40 0.42 {c 0.25 c}
    periph_strip p 5.73 3.40 0.42 {c 0.25 c}
    periph_strip p 3.60 3.40 0.42 {c 0.25 c}
    foreach x {2.125 4.285 5.875} {
        periph_mcon $x 3.61
    }
    slice_box metal1 2.01 3.465 5.99 3.755
    periph_via1 4.00 3.61

    # CTL, CTLB and TLOAD_B between the rows
    slice_box li 1.50 2.60 1.67 3.40
    slice_box li 1.50 3.80 1.87 4.65
    slice_box li 6.33 2.60 6.50 3.40
    slice_box li 6.13 3.80 6.50 4.65
    slice_box li 3.66 2.60 3.83 4.36
    slice_box poly 1.29 4.03 1.44 4.60
    periph_pc 1.245 4.195
    periph_mcon 1.245 4.195
    slice_box poly 6.56 4.03 6.71 4.60
    periph_pc 6.755 4.195
    periph_mcon 6.755 4.195
    periph_mcon 3.745 4.195
    slice_box metal1 1.13 4.05 6.87 4.34

    # load switch pfets MTP and MTPB
    periph_strip plvt 1.00 4.60 2.00 {c 0.35 c}
    periph_strip plvt 6.07 4.60 2.00 {c 0.35 c}
    periph_mcon 1.145 5.60
    slice_box metal1 0.82 5.44 1.26 5.76
    periph_via1 0.95 5.60
    periph_mcon 6.855 5.60
    slice_box metal1 6.74 5.44 7.18 5.76
    periph_via1 7.05 5.60

    # CTL and CTLB up to the MIM landings
    foreach x [list $periph_mim_landing_x [expr {$periph_width - $periph_mim_landing_x}]] {
        periph_mcon $x 6.30
        periph_via1 $x 6.30
        slice_box metal2 [expr {$x - 0.13}] 6.30 [expr {$x + 0.13}] $h
    }

    # PCH_B gates
    slice_box poly 1.29 7.105 1.54 7.50
    periph_pc 1.415 7.105
    periph_mcon 1.415 7.105
    slice_box poly 6.46 7.105 6.71 7.50
    periph_pc 6.585 7.105
    periph_mcon 6.585 7.105
    slice_box poly 3.875 7.105 4.125 7.75
    periph_pc 4.00 7.105
    periph_mcon 4.00 7.105
    slice_box metal1 0 6.95 8.00 7.25

    # bitline precharge MPBL and MPBLB, equaliser MEQ
    periph_strip p 1.00 7.50 1.00 {c 0.25 c}
    periph_strip p 6.17 7.50 1.00 {c 0.25 c}
    periph_strip p 3.585 7.75 0.50 {c 0.25 c}
    foreach x {1.685 2.45 5.55 6.315} {
        periph_mcon $x 8.00
    }
    slice_box metal1 1.57 7.855 6.43 8.145
    periph_via1 4.00 8.00
    periph_tap n 2.20 7.50 2.70 8.50
    periph_tap n 5.30 7.50 5.80 8.50
    foreach {x1 x2} {1.06 1.23 3.645 3.815 4.185 4.355 6.77 6.94} {
        slice_box li $x1 8.29 $x2 8.90
        periph_mcon [expr {($x1 + $x2) / 2.0}] 8.75
    }
    slice_box metal1 0.82 8.605 3.845 8.895
    periph_via1 0.95 8.75
    slice_box metal1 4.155 8.605 7.18 8.895
    periph_via1 7.05 8.75
    slice_box nwell 0.70 2.94 7.30 8.70

    periph_tracks $h
    periph_precharge_ports
}

proc periph_precharge_ports {} {
    global periph_pc_height
    periph_port TLOAD metal1 0 2.85 0.30 3.15
    periph_port PCH_B metal1 0 6.95 0.30 7.25
    periph_track_ports $periph_pc_height
}

# MIM LOADS
# Corners of a box of the CTL load, or of its image turned by 180 degrees
# about the landing row's centre, which gives the CTLB load.
proc periph_mim_rect {turn x1 y1 x2 y2} {
    global periph_width periph_mim_landing_y
    if {!$turn} {
        return [list $x1 $y1 $x2 $y2]
    }
    set y0 [expr {2 * $periph_mim_landing_y}]
    return [list [expr {$periph_width - $x2}] [expr {$y0 - $y2}] [expr {$periph_width - $x1}] [expr {$y0 - $y1}]]
}

# The origin is the slice origin. The VSS plate runs the full slice width,
# so the plates of neighbouring slices join and the bottom plates need only
# capm.2a between them. The landings are islands of metal3 in the gap between
# the loads, 1.34 from either capacitor (capm.11).
proc periph_mim_loads {} {
    global periph_width periph_mim_x periph_mim_y periph_mim_width periph_mim_length
    global periph_mim_landing_x periph_mim_landing_y
    periph_cell mim_loads
    set x1 $periph_mim_x
    set x2 [expr {$x1 + $periph_mim_width}]
    set y1 $periph_mim_y
    set y2 [expr {$y1 + $periph_mim_length}]
    set xl $periph_mim_landing_x
    set yl $periph_mim_landing_y

    # Bottom plate. The openings keep 0.45 around the islands, because Magic
    # reports met3.3c against the wide plate at exactly 0.40.
    slice_box metal3 0 0 $periph_width [expr {2 * $yl}]
    foreach turn {0 1} {
        box values {*}[lmap v [periph_mim_rect $turn [expr {$xl - 1.00}] [expr {$yl - 0.62}] [expr {$xl + 0.64}] [expr {$yl + 0.62}]] {slice_um $v}]
        erase metal3
    }

    # plate ties to both VSS tracks, below the landing row
    foreach x {2.35 5.65} {
        foreach y [list [expr {$yl - 0.80}] [expr {$yl - 1.24}]] {
            periph_via2 $x $y
        }
        slice_box metal2 [expr {$x - 0.14}] [expr {$yl - 1.425}] [expr {$x + 0.14}] [expr {$yl - 0.615}]
    }

    # CTL below, CTLB above
    foreach turn {0 1} name {CTL CTLB} {
        slice_box mimcap {*}[periph_mim_rect $turn $x1 $y1 $x2 $y2]
        slice_box metal4 {*}[periph_mim_rect $turn [expr {$x1 + 0.10}] [expr {$y1 + 0.10}] [expr {$x2 - 0.10}] [expr {$y2 - 0.10}]]
        slice_box mimcc {*}[periph_mim_rect $turn [expr {$x1 + 0.30}] [expr {$y1 + 0.30}] [expr {$x2 - 0.30}] [expr {$y2 - 0.30}]]

        # lead and landing
        slice_box metal4 {*}[periph_mim_rect $turn [expr {$xl - 0.17}] [expr {$y2 - 0.50}] [expr {$xl + 0.17}] [expr {$yl + 0.17}]]
        slice_box metal3 {*}[periph_mim_rect $turn [expr {$xl - 0.55}] [expr {$yl - 0.17}] [expr {$xl + 0.19}] [expr {$yl + 0.17}]]
        set x [expr {$turn ? $periph_width - $xl : $xl}]
        periph_via3 $x $yl
        slice_box metal2 [expr {$x - 0.185}] [expr {$yl - 0.14}] [expr {$x + 0.185}] [expr {$yl + 0.14}]
        slice_box via2 [expr {$x - 0.14}] [expr {$yl - 0.14}] [expr {$x + 0.14}] [expr {$yl + 0.14}]
        box values {*}[lmap v [periph_mim_rect $turn [expr {$xl - 0.10}] [expr {$y2 + 0.20}] [expr {$xl + 0.10}] [expr {$y2 + 0.40}]] {slice_um $v}]
        label $name c metal4
    }
}

# SLICE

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
        getcell $cell child 0 0 parent 0 [slice_um $y]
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
    # The sense amplifier's reset (SAR_B) and the precharge (PCH_B) are separate ports, which
    # the control drives apart. A strap between them on metal2 would run beside BL and BLB under
    # the MIM plate and carry most of the line's wiring capacitance.
    foreach {name y1 y2} {
        SAE 0.30 0.60  SAR_B 6.55 6.85  ISO_B 9.18 9.48  PCH_B 23.65 23.95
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
