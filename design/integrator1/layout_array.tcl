# CAPACITOR ARRAY
# Columns from left to right, with a dummy column on each side.  Each side
# has its sampling column in the middle of its integrating columns, half of
# them on either hand, so Cs and Ci of one side share a centroid, and the N
# half mirrors the P half.  The two sides meet only once, which keeps the
# summing nodes apart.  With Ci = 2 Cs the columns are
# VSS XP TP XP XN TN XN VSS.
proc integrating_columns {} {
    global p_sampling_units p_integrating_units
    set rows [expr {int($p_sampling_units)}]
    set units $p_integrating_units
    set columns [expr {$units / double($rows)}]
    if {$columns != int($columns) || int($columns) % 2 != 0 || $columns < 2} {
        error "capacitor array: integrating units ($units) must be an even multiple of the sampling units ($rows), such as [expr {2 * $rows}] or [expr {4 * $rows}]"
    }
    expr {int($columns)}
}

proc array_column_nets {} {
    set half [expr {[integrating_columns] / 2}]
    set p_side [concat [lrepeat $half XP] TP [lrepeat $half XP]]
    set n_side [concat [lrepeat $half XN] TN [lrepeat $half XN]]
    concat VSS $p_side $n_side VSS
}

set array_columns [array_column_nets]
set array_bottom_net [dict create XP OUTP XN OUTN TP BP TN BN]

proc array_geometry {} {
    global p_unit_w p_unit_l p_sampling_units
    set rows [expr {int($p_sampling_units)}]
    set plate_w [expr {$p_unit_w + 1.2}]
    set plate_h [expr {$p_unit_l + 1.2}]
    # Rows stand 0.7 um apart so that each bottom plate via4 fits in a gap,
    # 0.81 um from the MIM as Magic's rule MIM.i asks
    dict create rows $rows plate_w $plate_w plate_h $plate_h gap 0.7 \
        pitch_x [expr {$plate_w + 0.3}] pitch_y [expr {$plate_h + 0.7}]
}

# Centre of unit (column, row); row 0 is the bottom dummy row
proc unit_centre {column row} {
    set g [array_geometry]
    dict with g {}
    list [expr {$column * $pitch_x + $plate_w / 2.0}] [expr {$row * $pitch_y + $plate_h / 2.0}]
}

# Metal4 track of bottom plate k of a sampling column, under that column
proc sampling_track {column k} {
    set g [array_geometry]
    dict with g {}
    expr {$column * $pitch_x + 0.85 + 0.55 * $k}
}

# Metal4 line of the bottom plates of an integrating column
proc integrating_track {column} {
    set plate_w [dict get [array_geometry] plate_w]
    expr {[lindex [unit_centre $column 0] 0] + 0.7}
}

proc draw_capacitor_array {} {
    global p_unit_w p_unit_l array_columns
    set g [array_geometry]
    dict with g {}
    set top_row [expr {$rows + 1}]
    set last_column [expr {[llength $array_columns] - 1}]
    set top_edge [expr {$top_row * $pitch_y + $plate_h}]

    load capacitor_array -force
    for {set column 0} {$column <= $last_column} {incr column} {
        for {set row 0} {$row <= $top_row} {incr row} {
            lassign [unit_centre $column $row] x y
            place_device cap_cmim C_${column}_$row $x $y w $p_unit_w l $p_unit_l doports 0
        }
    }

    # Dummy ring on VSS: top plates and bottom plates joined around the
    # left, bottom and right sides, tied together below the bottom left unit
    foreach column [list 0 $last_column] {
        lassign [unit_centre $column 0] x y0
        lassign [unit_centre $column $top_row] x y1
        paint_rect metal6 [expr {$x - 1.0}] $y0 [expr {$x + 1.0}] $y1
        for {set row 0} {$row < $top_row} {incr row} {
            set y [expr {$row * $pitch_y + $plate_h}]
            paint_rect metal5 [expr {$x - 1.0}] [expr {$y - 0.1}] [expr {$x + 1.0}] [expr {$y + $gap + 0.1}]
        }
    }
    lassign [unit_centre 0 0] x0 y
    lassign [unit_centre $last_column 0] x1 y
    paint_rect metal6 $x0 [expr {$y - 1.0}] $x1 [expr {$y + 1.0}]
    for {set column 0} {$column < $last_column} {incr column} {
        set x [expr {$column * $pitch_x + $plate_w}]
        paint_rect metal5 [expr {$x - 0.1}] [expr {$y - 1.0}] [expr {$x + 0.4}] [expr {$y + 1.0}]
    }
    paint_rect metal5 [expr {$x0 - 1.0}] -1.3 [expr {$x0 + 1.0}] 0.1
    paint_rect metal6 [expr {$x0 - 1.0}] -1.5 [expr {$x0 + 1.0}] $y
    top_cut $x0 -0.75

    # Active columns: one top plate strap each, carried onto metal5 above
    # the top row through that row's unit, whose plates are both on the
    # column net and so form a shorted dummy
    for {set column 1} {$column < $last_column} {incr column} {
        set net [lindex $array_columns $column]
        lassign [unit_centre $column 1] x y_first
        paint_rect metal6 [expr {$x - 1.0}] $y_first [expr {$x + 1.0}] [expr {$top_edge + 1.5}]
        paint_rect metal5 [expr {$x - 1.0}] [expr {$top_edge - 0.1}] [expr {$x + 1.0}] [expr {$top_edge + 1.3}]
        top_cut $x [expr {$top_edge + 0.75}]

        if {$net in {XP XN}} {
            # Integrating column: bottom plates joined, one via4 in each gap
            set track [integrating_track $column]
            set y_gap [expr {$pitch_y + $plate_h + $gap / 2.0}]
            paint_rect metal4 [expr {$track - 0.15}] [expr {$y_gap - 0.15}] [expr {$track + 0.15}] $top_edge
            for {set row 1} {$row < $rows} {incr row} {
                set y [expr {$row * $pitch_y + $plate_h}]
                paint_rect metal5 [expr {$x - 1.0}] [expr {$y - 0.1}] [expr {$x + 1.0}] [expr {$y + $gap + 0.1}]
                cut 4 $track [expr {$y + $gap / 2.0}]
            }
        } else {
            # Sampling column: bottom plate k on its own metal4 track, with
            # a tab into the gap above the unit for its via4
            for {set k 0} {$k < $rows} {incr k} {
                set track [sampling_track $column $k]
                set y [expr {($k + 1) * $pitch_y + $plate_h}]
                paint_rect metal5 [expr {$track - 0.15}] [expr {$y - 0.05}] [expr {$track + 0.15}] [expr {$y + 0.48}]
                paint_rect metal4 [expr {$track - 0.15}] -2.0 [expr {$track + 0.15}] [expr {$y + 0.48}]
                cut 4 $track [expr {$y + 0.33}]
            }
        }
    }
    save capacitor_array
}
