# GEOMETRY HELPERS

proc ota_snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc ota_rect {layer x0 y0 x1 y1} {
    box values [ota_snap $x0]um [ota_snap $y0]um [ota_snap $x1]um [ota_snap $y1]um
    paint $layer
}

proc ota_via {layer x y} {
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
    # Single narrow fingers get side pads for their drain and source
    if {$w < 1.4} {
        set margin 1.5
    } else {
        set margin 1.0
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
        if {[dict get $item kind] eq "mos" && [dict get $item side] eq "p"} {
            upsidedown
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
    set xfirst_gate [expr {$x0 + $pitch / 2.0}]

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
        set ydrain [expr {$yc + $w / 4.0}]
        set ysource [expr {$yc - $w / 4.0}]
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
    set top [expr {$cy + $hy}]
    set left [expr {$cx - $hx}]
    set right [expr {$cx + $hx}]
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
# pitch apart wherever their spans meet.
proc ota_stub_free {net x ylo yhi} {
    global ota_stubs ota_keepout
    foreach area $ota_keepout {
        lassign $area nets x0 y0 x1 y1
        if {$net in {VIP VIN} && $net ni $nets && $x > $x0 - 0.5 && $x < $x1 + 0.5 && $ylo < $y1 && $yhi > $y0} {
            return 0
        }
    }
    foreach stub $ota_stubs {
        lassign $stub other sx slo shi
        if {$other eq $net && abs($x - $sx) < 0.001 && $ylo <= $shi + 0.3 && $slo <= $yhi + 0.3} {
            continue
        }
        if {abs($x - $sx) < 0.449 && $ylo < $shi + 0.6 && $slo < $yhi + 0.6} {
            return 0
        }
    }
    return 1
}

proc ota_stub {net xa xb y ytarget {ends both}} {
    global ota_stubs ota_track_span
    set ylo [expr {min($y, $ytarget)}]
    set yhi [expr {max($y, $ytarget)}]
    if {$xb - $xa > 0.3} {
        set xa [expr {$xa + 0.15}]
        set xb [expr {$xb - 0.15}]
    }
    set candidates {}
    foreach stub $ota_stubs {
        lassign $stub other sx
        if {$other eq $net && $sx >= $xa - 0.001 && $sx <= $xb + 0.001} {
            lappend candidates $sx
        }
    }
    # Then the free columns of a common grid, from the left
    set first [expr {int(ceil(($xa - 0.001) / 0.45))}]
    set last [expr {int(floor(($xb + 0.001) / 0.45))}]
    for {set k $first} {$k <= $last} {incr k} {
        lappend candidates [ota_snap [expr {$k * 0.45}]]
    }
    if {$xb - $xa < 0.45} {
        lappend candidates [ota_snap [expr {($xa + $xb) / 2.0}]]
    }
    set found ""
    foreach x $candidates {
        if {[ota_stub_free $net $x $ylo $yhi]} {
            set found $x
            break
        }
    }
    if {$found eq ""} {
        set nearby {}
        foreach stub $ota_stubs {
            if {[lindex $stub 1] > $xa - 0.5 && [lindex $stub 1] < $xb + 0.5} {
                lappend nearby $stub
            }
        }
        error "ota: no M4 column for $net between $xa and $xb from $y, near $nearby"
    }
    set x $found
    lappend ota_stubs [list $net $x $ylo $yhi]
    ota_rect metal4 [expr {$x - 0.1}] [expr {$ylo - 0.15}] [expr {$x + 0.1}] [expr {$yhi + 0.15}]
    if {$ends eq "both" || $ends eq "start"} {
        ota_via via3 $x $y
    }
    if {$ends eq "both" || $ends eq "target"} {
        ota_via via3 $x $ytarget
    }
    if {[dict exists $ota_track_span $net]} {
        lassign [dict get $ota_track_span $net] left right
        dict set ota_track_span $net [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
    } else {
        dict set ota_track_span $net [list $x $x]
    }
    return $x
}

# SUBSTRATE AND WELL TIES

proc ota_tap_strip {diff contact x0 y0 x1 y1} {
    ota_rect $diff $x0 $y0 $x1 $y1
    ota_rect metal1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    ota_rect $contact [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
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

proc draw_ota {} {
    global ota_items ota_terminals ota_stubs ota_track_span ota_keepout
    set ota_items [dict create]
    set ota_keepout {}
    set ota_terminals {}
    set ota_stubs {}
    set ota_track_span [dict create]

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
    ota_make_mos MS3 sg13_lv_nmos sw_cm_n [ota_param sw_cm_n_ng] n {CMAP PH2 VOP}
    ota_make_mos MS5 sg13_lv_nmos sw_cm_n [ota_param sw_cm_n_ng] n {CMBP PH2 CMFB}
    ota_make_cap CS1 cmfb_switched {CMBP CMAP}
    ota_make_cap CC1 cmfb_sense {CMFB VOP}
    ota_make_cap CC2 cmfb_sense {CMFB VON}
    ota_make_cap CS2 cmfb_switched {CMBN CMAN}
    ota_make_mos MS6 sg13_lv_nmos sw_cm_n [ota_param sw_cm_n_ng] n {CMAN PH1 VCMO}
    ota_make_mos MS7 sg13_lv_nmos sw_cm_n [ota_param sw_cm_n_ng] n {CMBN PH1 VCR}
    ota_make_mos MS8 sg13_lv_nmos sw_cm_n [ota_param sw_cm_n_ng] n {CMAN PH2 VON}
    ota_make_mos MS10 sg13_lv_nmos sw_cm_n [ota_param sw_cm_n_ng] n {CMBN PH2 CMFB}

    ota_make_mos MS4 sg13_lv_pmos sw_cm_p [ota_param sw_cm_p_ng] p {CMAP PH2B VOP}
    ota_make_mos MS9 sg13_lv_pmos sw_cm_p [ota_param sw_cm_p_ng] p {CMAN PH2B VON}
    ota_make_mos MB9 sg13_lv_pmos bpc_foot [ota_param bpc_foot_ng] p {BPM VBPC VDD}
    ota_make_mos MB8 sg13_lv_pmos bpc [ota_param bpc_ng] p {VBPC VBPC BPM}
    ota_make_mos MB3 sg13_lv_pmos bp [ota_param bp_ng] p {VBP VBP VDD}
    ota_make_mos MB4 sg13_lv_pmos bp [ota_param bp_ng] p {VBNC VBP VDD}
    ota_make_mos MB10 sg13_lv_pmos bp [ota_param bp_ng] p {VCR VBP VDD}
    ota_make_mos M3 sg13_lv_pmos psrc [ota_param psrc_ng] p {FN VBP VDD}
    ota_make_mos M4 sg13_lv_pmos psrc [ota_param psrc_ng] p {FP VBP VDD}
    ota_make_mos M5 sg13_lv_pmos pcas [ota_param pcas_ng] p {VON VBPC FN}
    ota_make_mos M6 sg13_lv_pmos pcas [ota_param pcas_ng] p {VOP VBPC FP}

    # Rows from the bottom edge up to the channel, then from the channel up
    set rows [list \
        {MB2 MB1 M0} \
        {MB7 M9 M10} \
        {M0C MB11 M7 M1A M2A M2B M1B M8 MB5 MB6} \
        {CC1 MS1 MS2 MS3 MS5 MS6 MS7 MS8 MS10 CC2}]
    set prows [list \
        {M3 M4 M5 M6} \
        {MS4 MS9 CS1 CS2 MB9 MB8 MB10 MB3 MB4}]
    set tracks {VIP VIN TAIL SN SP BNM CMFB CMBP CMBN IBIAS VCMO PH1 PH2 \
        VCR VBNC FN FP VON VOP CMAP CMAN VBPC VBP BPM PH2B}

    # FLOORPLAN
    set ring 1.2                 ;# guard ring side, also the VSS rail
    set gap 1.6                  ;# between rows and tap strips
    set pitch 0.6                ;# channel track pitch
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
    foreach row $prows {
        set height 0
        foreach inst $row {
            set height [expr {max($height, [ota_item_height $inst])}]
        }
        lappend prow_y $y
        set y [expr {$y + $height + $gap}]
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

    # STUBS
    set vss_y [expr {$ring / 2.0}]
    set vdd_y [expr {($vdd_bottom + $vdd_top) / 2.0}]
    set track_y [dict create]
    set index 0
    foreach net $tracks {
        dict set track_y $net [expr {$channel_bottom + ($index + 0.5) * $pitch}]
        incr index
    }
    # Most constrained terminals first
    set ranked {}
    foreach terminal $ota_terminals {
        lassign $terminal net y xa xb
        lappend ranked [list [expr {$xb - $xa}] $terminal]
    }
    foreach entry [lsort -real -index 0 $ranked] {
        lassign [lindex $entry 1] net y xa xb
        if {$net eq "VSS"} {
            ota_stub $net $xa $xb $y $vss_y
        } elseif {$net eq "VDD"} {
            ota_stub $net $xa $xb $y $vdd_y
        } else {
            ota_stub $net $xa $xb $y [dict get $track_y $net]
        }
    }

    # Input and output ports drop to the bottom edge, where the capacitor
    # array connects
    set centre [expr {$inner_left + $core_width / 2.0}]
    set drop_x [dict create]
    foreach net {VIP VIN VOP VON} {
        set x [ota_stub $net [expr {$centre - 20.0}] [expr {$centre + 20.0}] \
            [dict get $track_y $net] 0.15 start]
        dict set drop_x $net $x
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
        if {$net in {IBIAS VCMO PH1 PH2 PH2B}} {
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
    foreach net {IBIAS VCMO PH1 PH2 PH2B} {
        set y [dict get $track_y $net]
        ota_port $net metal3 0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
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
