# GEOMETRY HELPERS

proc ota_snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc ota_rect {layer x0 y0 x1 y1} {
    box values [ota_snap $x0]um [ota_snap $y0]um [ota_snap $x1]um [ota_snap $y1]um
    paint $layer
}

# The centre is snapped first. Edges snapped one by one leave a via
# 0.195 um wide about a centre off the 5 nm grid, and Magic writes no cut
# to GDS for it, although its own extraction still joins the layers.
proc ota_via {layer x y} {
    set x [ota_snap $x]
    set y [ota_snap $y]
    ota_rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc ota_param {name} {
    return [set ::p_$name]
}

proc ota_label_point {name} {
    findlabel $name
    set values [box values]
    return [list [lindex $values 0] [lindex $values 1]]
}

proc ota_port {name layer x0 y0 x1 y1} {
    ota_rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make
    select clear
}

# ITEMS

# Every item is generated apart from the others first, so that rows can be
# packed from the measured sizes. Magic refuses to place a copy of a cell
# exactly on top of another, hence the staging column.
proc ota_stage {} {
    global ota_items
    set y [expr {-100.0 - 40.0 * [dict size $ota_items]}]
    box values 0 ${y}um 0 ${y}um
}

proc ota_make_mos {inst model size nf side nets} {
    global ota_items
    set w [expr {double([ota_param ${size}_w]) / [ota_param ${size}_ng]}]
    set l [ota_param ${size}_l]
    # PMOS are drawn as NMOS are, with the gate contact on top, and turned
    # over in place so that their gates face the channel
    set contacts {topc 1 botc 0}
    set gates {}
    if {$nf > 1} {
        set gates {conn_gates 1}
    }
    # Shorten the drain and source via strips by 0.1 um at each end, since at
    # full length their M2 comes 0.15 um from the gate contact's M2 (M2.b)
    if {$w < 1.4} {
        set strip [expr {$w - 0.36}]
    } else {
        set strip [expr {$w - 0.15}]
    }
    set coverage [expr {max(1, int(floor(100.0 * (1.0 - 0.2 / $strip))))}]
    set own_vias [expr {$w < 0.6}]
    if {$own_vias} {
        # Too narrow to shorten, so the vias move out to the side pads
        lappend gates viasrc 0 viadrn 0
    } else {
        lappend gates viasrc $coverage viadrn $coverage
    }
    ota_stage
    magic::gencell sg13g2::$model $inst w [ota_snap $w] l $l nf $nf {*}$contacts {*}$gates
    select cell $inst
    set bbox [select bbox]
    select clear
    # Single narrow fingers get side pads for their drain and source. The
    # bars of wider devices span the slot, which leaves two columns for
    # each of the device's nets.
    if {$w < 1.4} {
        set margin 1.5
    } else {
        set net_count [llength [lsort -unique $nets]]
        set slot [expr {2 * 0.45 * $net_count + 1.0}]
        set margin [expr {max(1.0, ($slot - ([lindex $bbox 2] - [lindex $bbox 0])) / 2.0)}]
    }
    set pad [expr {max(0.19, $strip * $coverage / 100.0) / 2.0 + 0.045}]
    dict set ota_items $inst [dict create kind mos inst $inst side $side \
        w $w nf $nf nets $nets bbox $bbox margin $margin pad $pad own_vias $own_vias]
}

proc ota_make_cap {inst size nets} {
    global ota_items
    set w [ota_param ${size}_w]
    set l [ota_param ${size}_l]
    ota_stage
    magic::gencell sg13g2::cap_cmim $inst w $w l $l
    select cell $inst
    set bbox [select bbox]
    select clear
    # Tabs for both plates stand above the bottom plate
    set bbox [lreplace $bbox 3 3 [expr {[lindex $bbox 3] + 3.4}]]
    dict set ota_items $inst [dict create kind cap inst $inst side n \
        w $w l $l nets $nets bbox $bbox margin 1.0]
}

proc ota_item_width {inst} {
    global ota_items
    set item [dict get $ota_items $inst]
    set bbox [dict get $item bbox]
    return [expr {[lindex $bbox 2] - [lindex $bbox 0] + 2 * [dict get $item margin]}]
}

proc ota_item_height {inst} {
    global ota_items
    set item [dict get $ota_items $inst]
    set bbox [dict get $item bbox]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    if {[dict get $item kind] eq "mos"} {
        set height [expr {$height + 1.0}]
    }
    return $height
}

proc ota_row_width {row} {
    set width 0.0
    foreach inst $row {
        set width [expr {$width + [ota_item_width $inst]}]
    }
    return $width
}

# Rows are filled in the order of the groups. A group that fits in a row
# starts a new one when the last has no room for it, and a wider group is
# broken into its members.
proc ota_pack {groups width} {
    set rows {}
    set row {}
    ota_pack_members rows row $groups $width
    if {[llength $row] > 0} {
        lappend rows $row
    }
    return $rows
}

proc ota_pack_members {rows_name row_name groups width} {
    upvar $rows_name rows $row_name row
    foreach group $groups {
        set items [ota_items_of $group]
        set needed [ota_row_width $items]
        if {[ota_row_width $row] + $needed <= $width} {
            lappend row {*}$items
        } elseif {$needed <= $width || [llength $items] == 1} {
            if {[llength $row] > 0} {
                lappend rows $row
            }
            set row $items
        } else {
            ota_pack_members rows row $group $width
        }
    }
}

proc ota_items_of {group} {
    if {[llength $group] == 1 && [lindex $group 0] eq $group} {
        return [list $group]
    }
    set items {}
    foreach member $group {
        lappend items {*}[ota_items_of $member]
    }
    return $items
}

# PMOS rows leave room below for the gate stubs, which face the channel
proc ota_place_row {row x y} {
    global ota_items
    foreach inst $row {
        set item [dict get $ota_items $inst]
        set bbox [dict get $item bbox]
        set margin [dict get $item margin]
        set left [expr {$x + $margin}]
        set bottom $y
        if {[dict get $item kind] eq "mos" && [dict get $item side] eq "p"} {
            set bottom [expr {$y + 1.0}]
        }
        select cell $inst
        box values {*}[select bbox]
        move to [ota_snap $left]um [ota_snap $bottom]um
        # A placement that is drawn again finds its PMOS turned over already
        if {[dict get $item kind] eq "mos" && [dict get $item side] eq "p" && ![dict exists $item turned]} {
            upsidedown
            dict set ota_items $inst turned 1
        }
        select clear
        set dx [expr {$left - [lindex $bbox 0]}]
        set dy [expr {$bottom - [lindex $bbox 1]}]
        dict set ota_items $inst offset [list $dx $dy]
        set x [expr {$x + [ota_item_width $inst]}]
    }
    return $x
}

# LOCAL WIRING

# Terminals are M3 bars with the span where a vertical M4 stub may land.
proc ota_terminal {net y xa xb} {
    global ota_terminals
    lappend ota_terminals [list $net [ota_snap $y] [ota_snap $xa] [ota_snap $xb]]
}

proc ota_wire_mos {inst} {
    global ota_items
    set item [dict get $ota_items $inst]
    set nf [dict get $item nf]
    set w [dict get $item w]
    set side [dict get $item side]
    lassign [dict get $item nets] drain gate source
    if {$nf == 1} {
        lassign [ota_label_point $inst/D] x0 yc
        lassign [ota_label_point $inst/S] x1
        lassign [ota_label_point $inst/G] xg yg
    } else {
        lassign [ota_label_point $inst/D0] x0 yc
        lassign [ota_label_point $inst/S1] x1
        lassign [ota_label_point $inst/G] xg yg
    }
    set pitch [expr {$x1 - $x0}]
    set xlast [expr {$x0 + $nf * $pitch}]
    set xfirst_gate [ota_snap [expr {$x0 + $pitch / 2.0}]]

    # Gate stub away from the diffusion
    if {$side eq "n"} {
        set direction 1.0
    } else {
        set direction -1.0
    }
    set ystick [expr {$yg + $direction * 0.8}]
    set yvia [expr {$yg + $direction * 0.6}]
    ota_rect metal2 [expr {$xfirst_gate - 0.1}] [expr {min($yg, $ystick)}] \
        [expr {$xfirst_gate + 0.1}] [expr {max($yg, $ystick)}]
    # Bars run to within 0.35 um of the item's slot
    lassign [dict get $item bbox] left bottom right top
    lassign [dict get $item offset] dx dy
    set reach [expr {[dict get $item margin] - 0.35}]
    set bar_left [expr {$left + $dx - $reach}]
    set bar_right [expr {$right + $dx + $reach}]
    set xa $bar_left
    set xb $bar_right
    if {$w < 1.4} {
        # The gate keeps clear of the drain and source pads
        set xa [expr {$x0 - 0.3}]
        set xb [expr {$x1 + 0.3}]
    }
    ota_rect metal3 $xa [expr {$yvia - 0.15}] $xb [expr {$yvia + 0.15}]
    ota_via via2 $xfirst_gate $yvia
    ota_terminal $gate $yvia $xa $xb

    if {$w >= 1.4} {
        # Drain and source straps across every finger
        set ydrain [ota_snap [expr {$yc + $w / 4.0}]]
        set ysource [ota_snap [expr {$yc - $w / 4.0}]]
        set xa $bar_left
        set xb $bar_right
        ota_rect metal3 $xa [expr {$ydrain - 0.15}] $xb [expr {$ydrain + 0.15}]
        ota_rect metal3 $xa [expr {$ysource - 0.15}] $xb [expr {$ysource + 0.15}]
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$x0 + $k * $pitch}]
            if {$k % 2 == 0} {
                ota_via via2 $x $ydrain
            } else {
                ota_via via2 $x $ysource
            }
        }
        ota_terminal $drain $ydrain $xa $xb
        ota_terminal $source $ysource $xa $xb
    } else {
        # Side pads, which also meet the M2 minimum area
        if {[dict get $item own_vias]} {
            ota_rect metal1 [expr {$x0 - 0.75}] [expr {$yc - 0.15}] $x0 [expr {$yc + 0.15}]
            ota_rect metal1 $x1 [expr {$yc - 0.15}] [expr {$x1 + 0.75}] [expr {$yc + 0.15}]
            ota_rect metal2 [expr {$x0 - 0.75}] [expr {$yc - 0.15}] [expr {$x0 - 0.15}] [expr {$yc + 0.15}]
            ota_rect metal2 [expr {$x1 + 0.15}] [expr {$yc - 0.15}] [expr {$x1 + 0.75}] [expr {$yc + 0.15}]
            ota_via via1 [expr {$x0 - 0.3}] $yc
            ota_via via1 [expr {$x1 + 0.3}] $yc
        } else {
            set half [dict get $item pad]
            ota_rect metal2 [expr {$x0 - 0.75}] [expr {$yc - $half}] [expr {$x0 + 0.1}] [expr {$yc + $half}]
            ota_rect metal2 [expr {$x1 - 0.1}] [expr {$yc - $half}] [expr {$x1 + 0.75}] [expr {$yc + $half}]
        }
        ota_rect metal3 [expr {$x0 - 1.4}] [expr {$yc - 0.15}] [expr {$x0 - 0.2}] [expr {$yc + 0.15}]
        ota_rect metal3 [expr {$x1 + 0.2}] [expr {$yc - 0.15}] [expr {$x1 + 1.4}] [expr {$yc + 0.15}]
        ota_via via2 [expr {$x0 - 0.6}] $yc
        ota_via via2 [expr {$x1 + 0.6}] $yc
        ota_terminal $drain $yc [expr {$x0 - 1.4}] [expr {$x0 - 0.2}]
        ota_terminal $source $yc [expr {$x1 + 0.2}] [expr {$x1 + 1.4}]
    }
}

# Both plates are brought up to M4 above the capacitor: the bottom plate
# by an M5 tab at the left, the top plate by a TopMetal1 tab over an M5
# island at the right. Each tab then steps down to an M3 bar along its half
# of the top edge, so that its stub may take any free column of the bar.
proc ota_wire_cap {inst} {
    global ota_items ota_stubs
    set item [dict get $ota_items $inst]
    lassign [dict get $item nets] plus minus
    lassign [ota_label_point $inst/C1] cx cy
    set w [dict get $item w]
    set l [dict get $item l]
    set hx [expr {$w / 2.0 + 0.6}]
    set hy [expr {$l / 2.0 + 0.6}]
    # A plate side that is not a multiple of 10 nm puts these edges between
    # grid points, so they are snapped before the 0.2 um tabs are drawn
    set top [ota_snap [expr {$cy + $hy}]]
    set left [ota_snap [expr {$cx - $hx}]]
    set right [ota_snap [expr {$cx + $hx}]]
    set ybar [expr {$top + 0.4}]
    set split [expr {min($cx, $right - 1.9)}]

    # The inputs keep their M4 from under the plates
    global ota_keepout
    lappend ota_keepout [list [list $plus $minus] $left [expr {$cy - $hy}] \
        $right [expr {$top + 3.3}]]

    set xtab [expr {$left + 0.3}]
    ota_rect metal5 $left [expr {$top - 0.2}] [expr {$left + 0.6}] [expr {$top + 1.6}]
    ota_rect metal4 [expr {$xtab - 0.1}] [expr {$ybar - 0.15}] [expr {$xtab + 0.1}] [expr {$top + 1.7}]
    ota_via via4 $xtab [expr {$top + 1.3}]
    ota_via via3 $xtab $ybar
    ota_rect metal3 [expr {$left + 0.15}] [expr {$ybar - 0.15}] [expr {$split - 0.3}] [expr {$ybar + 0.15}]
    lappend ota_stubs [list $minus $xtab $ybar [expr {$top + 1.55}]]
    ota_terminal $minus $ybar [expr {$left + 0.15}] [expr {$split - 0.3}]

    set xtab [expr {$right - 1.5}]
    ota_rect metal6 [expr {$right - 1.8}] [expr {$cy - $l / 2.0 + 0.2}] $right [expr {$top + 3.3}]
    ota_rect metal5 [expr {$right - 1.8}] [expr {$top + 0.8}] $right [expr {$top + 3.3}]
    ota_rect via5 [expr {$right - 1.48}] [expr {$top + 1.9}] [expr {$right - 0.32}] [expr {$top + 2.98}]
    ota_rect metal4 [expr {$xtab - 0.1}] [expr {$ybar - 0.15}] [expr {$xtab + 0.1}] [expr {$top + 1.5}]
    ota_via via4 $xtab [expr {$top + 1.1}]
    ota_via via3 $xtab $ybar
    ota_rect metal3 [expr {$split + 0.3}] [expr {$ybar - 0.15}] [expr {$right - 0.15}] [expr {$ybar + 0.15}]
    lappend ota_stubs [list $plus $xtab $ybar [expr {$top + 1.35}]]
    ota_terminal $plus $ybar [expr {$split + 0.3}] [expr {$right - 0.15}]
}

# STUB ALLOCATION

# A stub is a vertical M4 wire from a terminal bar to its channel track or
# rail. Stubs of one net may share a column, any other pair keeps one M4
# pitch apart wherever their spans meet. The port drops continue below the
# cell in wider metal4, so drops of two nets keep two pitches apart, and
# the inputs keep two pitches from the clocks to hold their coupling down.
# Stubs are kept in buckets of one pitch.
proc ota_bucket {x} {
    expr {int(floor($x / 0.45))}
}

proc ota_occupy {net x ylo yhi {kind stub}} {
    global ota_stubs ota_buckets
    lappend ota_stubs [list $net $x $ylo $yhi $kind]
    lappend ota_buckets([ota_bucket $x]) [list $net $x $ylo $yhi $kind]
}

proc ota_pitch {net kind other other_kind} {
    if {$kind eq "drop" && $other_kind eq "drop"} {
        return 0.899
    }
    set clocks {PH1 PH1B PH2 PH2B}
    if {($net in {VIP VIN} && $other in $clocks) || ($other in {VIP VIN} && $net in $clocks)} {
        return 0.899
    }
    return 0.449
}

proc ota_stub_free {net x ylo yhi {kind stub}} {
    global ota_keepout ota_buckets
    if {$net in {VIP VIN}} {
        foreach area $ota_keepout {
            lassign $area nets x0 y0 x1 y1
            if {$net ni $nets && $x > $x0 - 0.5 && $x < $x1 + 0.5 && $ylo < $y1 && $yhi > $y0} {
                return 0
            }
        }
    }
    set bucket [ota_bucket $x]
    for {set b [expr {$bucket - 2}]} {$b <= $bucket + 2} {incr b} {
        if {![info exists ota_buckets($b)]} {
            continue
        }
        foreach stub $ota_buckets($b) {
            lassign $stub other sx slo shi other_kind
            if {$other eq $net && abs($x - $sx) < 0.001 && $ylo <= $shi + 0.3 && $slo <= $yhi + 0.3} {
                continue
            }
            if {abs($x - $sx) < [ota_pitch $net $kind $other $other_kind] && $ylo < $shi + 0.6 && $slo < $yhi + 0.6} {
                return 0
            }
        }
    }
    return 1
}

# Length over which a stub runs within two pitches of another net's, where
# one of the two is an input
proc ota_beside_inputs {net x ylo yhi} {
    global ota_buckets
    set length 0.0
    set bucket [ota_bucket $x]
    for {set b [expr {$bucket - 2}]} {$b <= $bucket + 2} {incr b} {
        if {![info exists ota_buckets($b)]} {
            continue
        }
        foreach stub $ota_buckets($b) {
            lassign $stub other sx slo shi
            if {$other ne $net && abs($x - $sx) < 0.899 && ($net in {VIP VIN} || $other in {VIP VIN})} {
                set length [expr {$length + max(0.0, min($yhi, $shi) - max($ylo, $slo))}]
            }
        }
    }
    return $length
}

# Columns of the common grid inside a bar, from the left, or its middle
# when the bar is narrower than one pitch
proc ota_columns {xa xb} {
    set columns {}
    set first [expr {int(ceil(($xa - 0.001) / 0.45))}]
    set last [expr {int(floor(($xb + 0.001) / 0.45))}]
    for {set k $first} {$k <= $last} {incr k} {
        lappend columns [ota_snap [expr {$k * 0.45}]]
    }
    if {$xb - $xa < 0.45} {
        lappend columns [ota_snap [expr {($xa + $xb) / 2.0}]]
    }
    return $columns
}

# A request for one stub from y to target. Columns of the same net that
# already stand inside the bar are tried first, unless the caller gives
# the columns.
proc ota_request {net xa xb y target {ends both} {columns {}} {kind stub}} {
    global ota_requests
    if {$xb - $xa > 0.3} {
        set xa [expr {$xa + 0.15}]
        set xb [expr {$xb - 0.15}]
    }
    set share [expr {[llength $columns] == 0}]
    if {$share} {
        set columns [ota_columns $xa $xb]
    }
    if {[llength $columns] == 0} {
        error "ota: no M4 column for $net between $xa and $xb"
    }
    lappend ota_requests [list $net $xa $xb $y $target $ends $columns $share $kind]
}

# Requests with the fewest columns go first. Each takes the free column
# that the requests still waiting want least and that runs least beside
# the inputs, and a request that finds no free column starts the next pass
# at the front.
proc ota_route {} {
    global ota_requests ota_stubs ota_buckets
    set fixed $ota_stubs
    set count [llength $ota_requests]

    set ranked {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $ota_requests $i] net xa xb y target ends columns
        set lo($i) [expr {min($y, $target)}]
        set hi($i) [expr {max($y, $target)}]
        set sorted [lsort -real $columns]
        set left($i) [expr {min($xa, [lindex $sorted 0]) - 0.449}]
        set right($i) [expr {max($xb, [lindex $sorted end]) + 0.449}]
        set weight($i) [expr {1.0 / [llength $columns]}]
        lappend ranked [list $i [llength $columns]]
    }
    for {set i 0} {$i < $count} {incr i} {
        set net [lindex $ota_requests $i 0]
        set rivals($i) {}
        for {set j 0} {$j < $count} {incr j} {
            if {[lindex $ota_requests $j 0] ne $net && $lo($j) < $hi($i) + 0.6 && $lo($i) < $hi($j) + 0.6 \
                    && $left($j) < $right($i) && $left($i) < $right($j)} {
                lappend rivals($i) $j
            }
        }
    }
    set order [lmap entry [lsort -integer -index 1 $ranked] {lindex $entry 0}]

    for {set pass 0} {$pass < $count} {incr pass} {
        set ota_stubs {}
        array unset ota_buckets
        foreach stub $fixed {
            ota_occupy {*}$stub
        }
        set waiting [dict create]
        foreach i $order {
            dict set waiting $i 1
        }
        set failed ""
        foreach i $order {
            dict unset waiting $i
            lassign [lindex $ota_requests $i] net xa xb y target ends columns share kind
            set options {}
            if {$share} {
                foreach stub $ota_stubs {
                    lassign $stub other x
                    if {$other eq $net && $x >= $xa - 0.001 && $x <= $xb + 0.001 && $x ni $options} {
                        lappend options $x
                    }
                }
            }
            set shared [llength $options]
            lappend options {*}$columns
            set best ""
            set best_cost 1e9
            set k 0
            foreach x $options {
                if {[ota_stub_free $net $x $lo($i) $hi($i) $kind]} {
                    set cost [expr {($k < $shared ? -1.0 : 0.0) + 0.01 * [ota_beside_inputs $net $x $lo($i) $hi($i)]}]
                    foreach j $rivals($i) {
                        if {$x > $left($j) && $x < $right($j) && [dict exists $waiting $j]} {
                            set cost [expr {$cost + $weight($j)}]
                        }
                    }
                    if {$cost < $best_cost - 1e-6} {
                        set best $x
                        set best_cost $cost
                    }
                }
                incr k
            }
            if {$best eq ""} {
                set failed $i
                break
            }
            ota_occupy $net $best $lo($i) $hi($i) $kind
            set chosen($i) $best
        }
        if {$failed eq ""} {
            set result {}
            for {set i 0} {$i < $count} {incr i} {
                lappend result $chosen($i)
            }
            return $result
        }
        set order [concat $failed [lsearch -all -inline -not -exact $order $failed]]
    }

    lassign [lindex $ota_requests $failed] net xa xb y
    set nearby {}
    foreach stub $ota_stubs {
        if {[lindex $stub 1] > $xa - 0.5 && [lindex $stub 1] < $xb + 0.5} {
            lappend nearby $stub
        }
    }
    error "ota: no M4 column for $net between $xa and $xb from $y, near $nearby"
}

# Stubs as routed, with their vias and the span of each channel track
proc ota_draw_stubs {columns} {
    global ota_requests ota_track_span
    foreach request $ota_requests x $columns {
        lassign $request net xa xb y target ends
        set ylo [expr {min($y, $target)}]
        set yhi [expr {max($y, $target)}]
        ota_rect metal4 [expr {$x - 0.1}] [expr {$ylo - 0.15}] [expr {$x + 0.1}] [expr {$yhi + 0.15}]
        if {$ends eq "both" || $ends eq "start"} {
            ota_via via3 $x $y
        }
        if {$ends eq "both" || $ends eq "target"} {
            ota_via via3 $x $target
        }
        if {[dict exists $ota_track_span $net]} {
            lassign [dict get $ota_track_span $net] left right
            dict set ota_track_span $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
        } else {
            dict set ota_track_span $net [list $x $x]
        }
    }
}

# SUBSTRATE AND WELL TIES

proc ota_tap_strip {diff contact x0 y0 x1 y1} {
    ota_rect $diff $x0 $y0 $x1 $y1
    ota_rect metal1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    ota_rect $contact [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
}

# Well tie inside the PMOS rows, brought up to an M3 bar that takes a VDD
# stub
proc ota_well_tie {x0 y0 x1 y1} {
    ota_tap_strip nsd nsc $x0 $y0 $x1 $y1
    set y [expr {($y0 + $y1) / 2.0}]
    set left [expr {$x0 + 0.1}]
    set right [expr {$x1 - 0.1}]
    ota_rect metal2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    ota_rect metal3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    for {set x [expr {$left + 0.4}]} {$x < $right - 0.3} {set x [expr {$x + 4.0}]} {
        ota_via via1 $x $y
        ota_via via2 $x $y
    }
    ota_terminal VDD $y $left $right
}

# Metal stack of a supply rail, from the tap's M1 up to M3
proc ota_rail {x0 y0 x1 y1} {
    ota_rect metal1 $x0 $y0 $x1 $y1
    ota_rect metal2 $x0 $y0 $x1 $y1
    ota_rect metal3 $x0 $y0 $x1 $y1
    ota_rect via1 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    ota_rect via2 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}

# CELL

# Rows, wiring, stubs, ring and ports of the OTA for one cell width
proc ota_build {width drops} {
    global ota_items ota_terminals ota_stubs ota_track_span ota_keepout ota_requests
    set ota_keepout {}
    set ota_terminals {}
    set ota_stubs {}
    set ota_track_span [dict create]

    # FLOORPLAN
    # Groups from the bottom edge up to the channel, then from the channel
    # up. Members of a group share a row where it fits.
    set ngroups {
        M0 {M9 M10} {MB2 MB1 MB7} {M0C MB11 MB5 MB6} {M7 {M1A M2A M2B M1B} M8}
        {{MS1 MS2 MS3 MS5} {MS6 MS7 MS8 MS10}}
    }
    set pgroups {
        {{MS4 MS11 MS12 MS13} {MS9 MS14 MS15 MS16}} {M3 M4} {M5 M6} {CS1 CS2} {CC1 CC2}
        {MB9 MB8 MB10 MB3 MB4}
    }
    set ring 1.2                 ;# guard ring side, also the VSS rail
    set gap 1.6                  ;# between rows and tap strips
    set pitch 0.6                ;# channel track pitch
    set core [expr {$width - 2 * $ring - 4.5}]
    set rows [ota_pack $ngroups $core]
    set prows [ota_pack $pgroups $core]
    set tracks {VIP VIN TAIL SN SP BNM CMFB CMBP CMBN IBIAS VCMO PH1 PH2 \
        VCR VBNC FN FP VON VOP CMAP CMAN VBPC VBP BPM PH2B PH1B}

    set y [expr {$ring + $gap}]
    set row_y {}
    set index 0
    foreach row $rows {
        if {$index > 0} {
            # Substrate tie between NMOS rows
            lappend row_y [list tap $y]
            set y [expr {$y + 0.6 + $gap}]
        }
        set height 0
        foreach inst $row {
            set height [expr {max($height, [ota_item_height $inst])}]
        }
        lappend row_y [list $row $y]
        set y [expr {$y + $height + $gap}]
        incr index
    }
    set channel_bottom $y
    set channel_top [expr {$y + [llength $tracks] * $pitch}]
    set y [expr {$channel_top + $gap}]
    set nwell_bottom [expr {$y - 0.2}]
    set prow_y {}
    set well_ties {}
    set index 0
    foreach row $prows {
        if {$index > 0} {
            # Well tie between PMOS rows, which keeps every p+ diffusion
            # within the 20 um of rule LU.a
            lappend well_ties $y
            set y [expr {$y + 0.6 + $gap}]
        }
        set height 0
        foreach inst $row {
            set height [expr {max($height, [ota_item_height $inst])}]
        }
        lappend prow_y $y
        set y [expr {$y + $height + $gap}]
        incr index
    }
    set vdd_bottom [expr {$y}]
    set vdd_top [expr {$y + 1.2}]
    set nwell_top [expr {$vdd_top + 0.6}]
    set ring_top [expr {$nwell_top + 0.8}]
    set cell_top [expr {$ring_top + $ring}]

    # Place every row centred on the widest
    set all_rows [concat [lsearch -all -inline -not -exact [lmap entry $row_y {lindex $entry 0}] tap] $prows]
    set all_y [concat [lmap entry $row_y {if {[lindex $entry 0] eq "tap"} continue; lindex $entry 1}] $prow_y]
    set core_width 0
    foreach row $all_rows {
        set core_width [expr {max($core_width, [ota_row_width $row])}]
    }
    set inner_left [expr {$ring + 2.0}]
    foreach row $all_rows y $all_y {
        set x [ota_snap [expr {$inner_left + ($core_width - [ota_row_width $row]) / 2.0}]]
        ota_place_row $row $x $y
    }
    foreach inst [dict keys $ota_items] {
        if {[instance list exists $inst] eq ""} {
            error "ota: instance $inst was lost in placement"
        }
    }
    set inner_right [expr {$inner_left + $core_width + 2.5}]
    set cell_right [expr {$inner_right + $ring}]

    # LOCAL WIRING
    foreach row $all_rows {
        foreach inst $row {
            if {[dict get $ota_items $inst kind] eq "mos"} {
                ota_wire_mos $inst
            } else {
                ota_wire_cap $inst
            }
        }
    }
    foreach y $well_ties {
        ota_well_tie [expr {$inner_left - 0.5}] $y [expr {$inner_right - 1.5}] [expr {$y + 0.6}]
    }

    # STUBS
    set vss_y [expr {$ring / 2.0}]
    set vdd_y [expr {($vdd_bottom + $vdd_top) / 2.0}]
    set track_y [dict create]
    set index 0
    foreach net $tracks {
        dict set track_y $net [expr {$channel_bottom + ($index + 0.5) * $pitch}]
        incr index
    }
    set ota_requests {}
    foreach terminal $ota_terminals {
        lassign $terminal net y xa xb
        if {$net eq "VSS"} {
            ota_request $net $xa $xb $y $vss_y
        } elseif {$net eq "VDD"} {
            ota_request $net $xa $xb $y $vdd_y
        } else {
            ota_request $net $xa $xb $y [dict get $track_y $net]
        }
    }

    # Input and output ports drop to the bottom edge, where the capacitor
    # array connects. The caller names the columns that its own metal4
    # takes below the cell, and the column it would like for each port.
    set centre [expr {$inner_left + $core_width / 2.0}]
    foreach net {VIP VIN VOP VON} {
        set preferred $centre
        set blocked {}
        if {[dict exists $drops $net]} {
            lassign [dict get $drops $net] preferred blocked
        }
        set ranked {}
        foreach x [ota_columns [expr {$ring + 0.3}] [expr {$cell_right - $ring - 0.3}]] {
            set free 1
            foreach range $blocked {
                lassign $range x0 x1
                if {$x > $x0 - 0.1 && $x < $x1 + 0.1} {
                    set free 0
                }
            }
            if {$free} {
                lappend ranked [list [expr {abs($x - $preferred)}] $x]
            }
        }
        set columns [lmap entry [lsort -real -index 0 $ranked] {lindex $entry 1}]
        ota_request $net $inner_left $inner_right [dict get $track_y $net] 0.15 start $columns drop
    }
    set columns [ota_route]
    ota_draw_stubs $columns
    set drop_x [dict create]
    foreach request [lrange $ota_requests end-3 end] x [lrange $columns end-3 end] {
        dict set drop_x [lindex $request 0] $x
    }

    # CHANNEL TRACKS
    foreach net $tracks {
        set y [dict get $track_y $net]
        if {![dict exists $ota_track_span $net]} {
            error "ota: channel track $net reaches no device"
        }
        lassign [dict get $ota_track_span $net] left right
        if {$right - $left < 1.0} {
            set right [expr {$left + 1.0}]
        }
        if {$net in {IBIAS VCMO PH1 PH1B PH2 PH2B}} {
            set left 0.15
        }
        ota_rect metal3 [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
    }

    # GUARD RING AND TIES
    ota_tap_strip psd psc 0 0 $cell_right $ring
    ota_tap_strip psd psc 0 $ring_top $cell_right $cell_top
    ota_tap_strip psd psc 0 0 $ring $cell_top
    ota_tap_strip psd psc [expr {$cell_right - $ring}] 0 $cell_right $cell_top
    foreach entry $row_y {
        lassign $entry row y
        if {$row eq "tap"} {
            ota_tap_strip psd psc 0 $y $cell_right [expr {$y + 0.6}]
        }
    }
    ota_rect nwell [expr {$inner_left - 1.0}] $nwell_bottom [expr {$inner_right - 1.0}] $nwell_top
    ota_tap_strip nsd nsc [expr {$inner_left - 0.5}] $vdd_bottom [expr {$inner_right - 1.5}] $vdd_top

    # RAILS
    ota_rail 0 0 $cell_right $ring
    ota_rail [expr {$inner_left - 0.5}] $vdd_bottom [expr {$inner_right - 1.5}] $vdd_top
    ota_rect metal3 0 $vdd_bottom $cell_right $cell_top

    # PORTS, in the order of the subcircuit
    ota_port VDD metal3 0 [expr {$cell_top - 0.6}] 1.0 $cell_top
    ota_port VSS metal3 0 0 1.0 0.6
    foreach net {VIP VIN VOP VON} {
        set x [dict get $drop_x $net]
        ota_port $net metal4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.5
    }
    foreach net {IBIAS VCMO PH1 PH1B PH2 PH2B} {
        set y [dict get $track_y $net]
        ota_port $net metal3 0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
    }
}

proc draw_ota {width {drops {}}} {
    global ota_items
    set ota_items [dict create]

    set saved_snap [snap]
    snap internal
    set saved_units [units]
    units microns
    cellname create ota
    load ota
    drc off

    if {[ota_param in_ng] % 2 != 0} {
        error "ota: the input pair is interleaved in pairs of fingers, so in_ng must be even"
    }
    set unit_fingers [expr {[ota_param in_ng] / 2}]

    # DEVICES (drain gate source)
    ota_make_mos MB2 sg13_lv_nmos bn [ota_param bn_ng] n {VBP IBIAS VSS}
    ota_make_mos MB1 sg13_lv_nmos bn [ota_param bn_ng] n {IBIAS IBIAS VSS}
    ota_make_mos MB7 sg13_lv_nmos bn [ota_param bn_ng] n {VBPC IBIAS VSS}
    ota_make_mos M9 sg13_lv_nmos nsink [ota_param nsink_ng] n {SN IBIAS VSS}
    ota_make_mos M10 sg13_lv_nmos nsink [ota_param nsink_ng] n {SP IBIAS VSS}

    ota_make_mos M0 sg13_lv_nmos tail [ota_param tail_ng] n {TAIL IBIAS VSS}
    ota_make_mos M0C sg13_lv_nmos tailc [ota_param tailc_ng] n {TAIL CMFB VSS}
    ota_make_mos M7 sg13_lv_nmos ncas [ota_param ncas_ng] n {VON VBNC SN}
    ota_make_mos M1A sg13_lv_nmos in $unit_fingers n {FN VIP TAIL}
    ota_make_mos M2A sg13_lv_nmos in $unit_fingers n {FP VIN TAIL}
    ota_make_mos M2B sg13_lv_nmos in $unit_fingers n {FP VIN TAIL}
    ota_make_mos M1B sg13_lv_nmos in $unit_fingers n {FN VIP TAIL}
    ota_make_mos M8 sg13_lv_nmos ncas [ota_param ncas_ng] n {VOP VBNC SP}
    ota_make_mos MB5 sg13_lv_nmos bnc [ota_param bnc_ng] n {VBNC VBNC BNM}
    ota_make_mos MB6 sg13_lv_nmos bnc_foot [ota_param bnc_foot_ng] n {BNM VBNC VSS}
    ota_make_mos MB11 sg13_lv_nmos bcr [ota_param bcr_ng] n {VCR VCR VSS}

    ota_make_mos MS1 sg13_lv_nmos sw_cm_n [ota_param sw_cm_n_ng] n {CMAP PH1 VCMO}
    ota_make_mos MS2 sg13_lv_nmos sw_cm_n [ota_param sw_cm_n_ng] n {CMBP PH1 VCR}
    ota_make_mos MS3 sg13_lv_nmos sw_cmo_n [ota_param sw_cmo_n_ng] n {CMAP PH2 VOP}
    ota_make_mos MS5 sg13_lv_nmos sw_cm_n [ota_param sw_cm_n_ng] n {CMBP PH2 CMFB}
    ota_make_cap CS1 cmfb_switched {CMBP CMAP}
    ota_make_cap CC1 cmfb_sense {CMFB VOP}
    ota_make_cap CC2 cmfb_sense {CMFB VON}
    ota_make_cap CS2 cmfb_switched {CMBN CMAN}
    ota_make_mos MS6 sg13_lv_nmos sw_cm_n [ota_param sw_cm_n_ng] n {CMAN PH1 VCMO}
    ota_make_mos MS7 sg13_lv_nmos sw_cm_n [ota_param sw_cm_n_ng] n {CMBN PH1 VCR}
    ota_make_mos MS8 sg13_lv_nmos sw_cmo_n [ota_param sw_cmo_n_ng] n {CMAN PH2 VON}
    ota_make_mos MS10 sg13_lv_nmos sw_cm_n [ota_param sw_cm_n_ng] n {CMBN PH2 CMFB}

    ota_make_mos MS4 sg13_lv_pmos sw_cmo_p [ota_param sw_cmo_p_ng] p {CMAP PH2B VOP}
    ota_make_mos MS9 sg13_lv_pmos sw_cmo_p [ota_param sw_cmo_p_ng] p {CMAN PH2B VON}
    ota_make_mos MS11 sg13_lv_pmos sw_cm_p [ota_param sw_cm_p_ng] p {CMAP PH1B VCMO}
    ota_make_mos MS12 sg13_lv_pmos sw_cm_p [ota_param sw_cm_p_ng] p {CMBP PH1B VCR}
    ota_make_mos MS13 sg13_lv_pmos sw_cm_p [ota_param sw_cm_p_ng] p {CMBP PH2B CMFB}
    ota_make_mos MS14 sg13_lv_pmos sw_cm_p [ota_param sw_cm_p_ng] p {CMAN PH1B VCMO}
    ota_make_mos MS15 sg13_lv_pmos sw_cm_p [ota_param sw_cm_p_ng] p {CMBN PH1B VCR}
    ota_make_mos MS16 sg13_lv_pmos sw_cm_p [ota_param sw_cm_p_ng] p {CMBN PH2B CMFB}
    ota_make_mos MB9 sg13_lv_pmos bpc_foot [ota_param bpc_foot_ng] p {BPM VBPC VDD}
    ota_make_mos MB8 sg13_lv_pmos bpc [ota_param bpc_ng] p {VBPC VBPC BPM}
    ota_make_mos MB3 sg13_lv_pmos bp [ota_param bp_ng] p {VBP VBP VDD}
    ota_make_mos MB4 sg13_lv_pmos bp [ota_param bp_ng] p {VBNC VBP VDD}
    ota_make_mos MB10 sg13_lv_pmos bp [ota_param bp_ng] p {VCR VBP VDD}
    ota_make_mos M3 sg13_lv_pmos psrc [ota_param psrc_ng] p {FN VBP VDD}
    ota_make_mos M4 sg13_lv_pmos psrc [ota_param psrc_ng] p {FP VBP VDD}
    ota_make_mos M5 sg13_lv_pmos pcas [ota_param pcas_ng] p {VON VBPC FN}
    ota_make_mos M6 sg13_lv_pmos pcas [ota_param pcas_ng] p {VOP VBPC FP}

    # A placement whose stubs find no column is drawn again with rows 2 um
    # wider, up to ten times
    set attempt 0
    while {[catch {ota_build $width $drops} message options]} {
        if {![string match "ota: no M4 column*" $message] || [incr attempt] > 10} {
            return -options $options $message
        }
        select top cell
        box values {*}[select bbox]
        erase *
        erase labels
        select clear
        # Back to the staging column first, since an instance moved onto the
        # spot where an identical one still stands from the last placement
        # is dropped
        set index 0
        foreach inst [dict keys $ota_items] {
            select cell $inst
            box values {*}[select bbox]
            move to 0um [expr {-100.0 - 40.0 * $index}]um
            select clear
            incr index
        }
        set width [expr {$width + 2.0}]
        puts "$message; the OTA is drawn again [ota_snap $width] um wide"
    }

    # Generated devices take the cell's prefix and lose their terminal
    # labels, which sit on diffusion, poly and MIM layers and served only to
    # find the terminals above
    foreach child [cellname list children ota] {
        load $child
        select top cell
        box values {*}[select bbox]
        erase labels
        if {![string match ota_* $child]} {
            cellname rename $child ota_$child
        }
    }
    load ota
    box values 0 0 0 0

    select clear
    units {*}$saved_units
    snap $saved_snap
}
