# DAC SLICE GEOMETRY
# Rows of the slice in um from its bottom edge.  Every slice signal runs
# on its own metal3 track, so the two units and the inverter tap them
# with plain via stacks.
proc dac_rows {} {
    global p_sw_ref_n_w p_sw_ref_p_w
    set wn $p_sw_ref_n_w
    set wp $p_sw_ref_p_w
    set yn [expr {0.90 + 0.22 + $wn / 2.0}]
    set yp [expr {$yn + $wn / 2.0 + 0.92 + $wp / 2.0}]
    set pad_top [expr {$yp + $wp / 2.0 + 0.22}]
    dict create \
        wn $wn wp $wp yn $yn yp $yp \
        n_bottom [expr {$yn - $wn / 2.0 + 0.07}] n_top [expr {$yn + $wn / 2.0 - 0.07}] \
        p_bottom [expr {$yp - $wp / 2.0 + 0.07}] p_top [expr {$yp + $wp / 2.0 - 0.07}] \
        sel_bottom [expr {$yn + $wn / 2.0 + 0.115}] sel_top [expr {$yp - $wp / 2.0 - 0.115}] \
        pad_bottom 0.90 pad_top $pad_top \
        vdd [expr {$pad_top + 0.66}] well_top [expr {$pad_top + 1.16}] \
        well_bottom [expr {$yn + $wn / 2.0 + 0.58}] \
        PH2 0.30 PH1 0.85 REFN [expr {$yn - 0.17}] INP [expr {$yn + 0.38}] \
        D [expr {($yn + $wn / 2.0 + $yp - $wp / 2.0) / 2.0}] \
        INN [expr {$yn + $wn / 2.0 + 1.03}] B [expr {$yn + $wn / 2.0 + 1.58}] \
        REFP [expr {$yp + 0.38}] PH1B [expr {$pad_top + 0.05}] PH2B [expr {$pad_top + 0.61}]
}

# Device columns inside a unit.  A unit is one capacitor column wide and
# sits under the sampling column whose bottom plates it drives.
set dac_columns {0.8 2.0 3.2}
set dac_unit_width [dict get [array_geometry] pitch_x]
set dac_unit_p_x [expr {[lsearch $array_columns TP] * $dac_unit_width}]
set dac_unit_n_x [expr {[lsearch $array_columns TN] * $dac_unit_width}]

# Track of each slice signal on metal4, left of the slice, with a VSS
# shield between the clocks and the analog inputs
set dac_bus_x [dict create PH1 0.5 PH1B 1.05 PH2 1.6 PH2B 2.15 \
    INP 3.25 INN 3.8 REFP 4.35 REFN 4.9]
set dac_shield_x 2.7
set dac_inverter_x [expr {$dac_unit_p_x - 3.0}]
set dac_vss_strap {2.55 3.35}
set dac_vdd_strap {3.75 4.55}

# Metal1 around a gate contact, grown away from the channel so that a via1
# fits without closing the gap to the source and drain metal.  Returns the
# height of the via.
proc gate_tap {x pad direction} {
    if {$direction eq "up"} {
        paint_rect metal1 [expr {$x - 0.215}] [expr {$pad - 0.08}] [expr {$x + 0.215}] [expr {$pad + 0.2}]
        return [expr {$pad + 0.05}]
    }
    paint_rect metal1 [expr {$x - 0.215}] [expr {$pad - 0.2}] [expr {$x + 0.215}] [expr {$pad + 0.08}]
    return [expr {$pad - 0.05}]
}

proc dac_strip {rows net x0 x1} {
    set y [dict get $rows $net]
    paint_rect metal3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

# DAC UNIT
proc draw_dac_unit {} {
    global p_sw_in_n_w p_sw_in_n_l p_sw_in_p_w p_sw_in_p_l
    global p_sw_ref_n_w p_sw_ref_n_l p_sw_ref_p_w p_sw_ref_p_l
    global dac_columns dac_unit_width
    set rows [dac_rows]
    dict with rows {}
    lassign $dac_columns a b c
    set width $dac_unit_width
    set plain {viasrc 0 viadrn 0 viagate 0 doports 0}

    load dac_unit -force
    place_device sg13_lv_nmos MU1 $a [channel_origin $yn 0 1] w $p_sw_in_n_w l $p_sw_in_n_l nf 1 topc 0 botc 1 {*}$plain
    place_device sg13_lv_nmos MU5 $b [channel_origin $yn 0 1] w $p_sw_ref_n_w l $p_sw_ref_n_l nf 1 topc 0 botc 1 {*}$plain
    place_device sg13_lv_nmos MU6 $c [channel_origin $yn 1 0] w $p_sw_ref_n_w l $p_sw_ref_n_l nf 1 topc 1 botc 0 {*}$plain
    place_device sg13_lv_pmos MU2 $a [channel_origin $yp 1 0] w $p_sw_in_p_w l $p_sw_in_p_l nf 1 topc 1 botc 0 {*}$plain
    place_device sg13_lv_pmos MU3 $b [channel_origin $yp 1 0] w $p_sw_ref_p_w l $p_sw_ref_p_l nf 1 topc 1 botc 0 {*}$plain
    place_device sg13_lv_pmos MU4 $c [channel_origin $yp 0 1] w $p_sw_ref_p_w l $p_sw_ref_p_l nf 1 topc 0 botc 1 {*}$plain

    # Source and drain straps
    paint_rect metal1 [expr {$a - 0.5}] $n_bottom [expr {$a - 0.125}] $p_top
    paint_rect metal1 [expr {$a + 0.125}] $n_bottom [expr {$b - 0.125}] $p_top
    paint_rect metal1 [expr {$b + 0.125}] $n_bottom [expr {$c - 0.125}] $n_top
    paint_rect metal1 [expr {$b + 0.125}] $p_bottom [expr {$c - 0.125}] $p_top
    paint_rect metal1 [expr {$c - 0.215}] $sel_bottom [expr {$c + 0.215}] $sel_top

    # Gates to their tracks
    gate_tap $a $pad_bottom down
    via_stack $a $PH1 1 3
    set y [gate_tap $b $pad_bottom down]
    cut 1 $b $y
    paint_rect metal2 [expr {$b - 0.15}] [expr {$PH2 - 0.15}] [expr {$b + 0.15}] [expr {$y + 0.15}]
    cut 2 $b $PH2
    gate_tap $a $pad_top up
    via_stack $a $PH1B 1 3
    set y [gate_tap $b $pad_top up]
    cut 1 $b $y
    paint_rect metal2 [expr {$b - 0.15}] [expr {$y - 0.15}] [expr {$b + 0.15}] [expr {$PH2B + 0.15}]
    cut 2 $b $PH2B

    # References and the bottom plate
    set right [expr {$c + 0.255}]
    via_stack $right $REFN 1 3
    via_stack $right $REFP 1 3
    set plate_x [expr {($a + $b) / 2.0}]
    via_stack $plate_x $B 1 3
    paint_rect metal3 0.2 [expr {$B - 0.15}] [expr {$width - 0.2}] [expr {$B + 0.15}]

    # Rails, ties and well
    paint_rect metal1 0 0 $width 0.5
    substrate_tie 0 $width 0.25
    paint_rect metal1 0 [expr {$vdd - 0.25}] $width [expr {$vdd + 0.25}]
    well_tie 0 $width $vdd
    paint_rect nwell 0 $well_bottom $width $well_top

    save dac_unit
}

# DAC SLICE
proc draw_dac_slice {} {
    global p_inv_n_w p_inv_n_l p_inv_p_w p_inv_p_l
    global dac_columns dac_unit_width dac_bus_x
    global dac_inverter_x dac_unit_p_x dac_unit_n_x dac_vss_strap dac_vdd_strap
    set rows [dac_rows]
    dict with rows {}
    lassign $dac_columns a b c
    set plain {viasrc 0 viadrn 0 viagate 0 doports 0}
    set xi $dac_inverter_x
    set right_end [expr {$dac_unit_n_x + $dac_unit_width}]

    load dac_slice -force
    place_cell dac_unit XUP $dac_unit_p_x 0
    place_cell dac_unit XUN $dac_unit_n_x 0

    # Inverter D to DB
    place_device sg13_lv_nmos MI1 $xi [channel_origin $yn 1 0] w $p_inv_n_w l $p_inv_n_l nf 1 topc 1 botc 0 {*}$plain
    place_device sg13_lv_pmos MI2 $xi [channel_origin $yp 0 1] w $p_inv_p_w l $p_inv_p_l nf 1 topc 0 botc 1 {*}$plain
    set inv_n_top [expr {$yn + $p_inv_n_w / 2.0 - 0.07}]
    set inv_n_bottom [expr {$yn - $p_inv_n_w / 2.0 + 0.07}]
    set inv_p_top [expr {$yp + $p_inv_p_w / 2.0 - 0.07}]
    set inv_p_bottom [expr {$yp - $p_inv_p_w / 2.0 + 0.07}]
    set gate_bottom [expr {$yn + $p_inv_n_w / 2.0 + 0.115}]
    set gate_top [expr {$yp - $p_inv_p_w / 2.0 - 0.115}]
    paint_rect metal1 [expr {$xi - 0.215}] $gate_bottom [expr {$xi + 0.215}] $gate_top
    paint_rect metal1 [expr {$xi - 0.385}] 0.25 [expr {$xi - 0.125}] $inv_n_top
    paint_rect metal1 [expr {$xi - 0.385}] $inv_p_bottom [expr {$xi - 0.125}] $vdd
    paint_rect metal1 [expr {$xi + 0.125}] $inv_n_bottom [expr {$xi + 0.8}] $inv_n_top
    paint_rect metal1 [expr {$xi + 0.125}] $inv_p_bottom [expr {$xi + 0.8}] $inv_p_top
    paint_rect metal1 [expr {$xi + 0.55}] $inv_n_bottom [expr {$xi + 0.8}] $inv_p_top

    # DB to the select gates of the P unit, D to the N unit
    set sel_p [expr {$dac_unit_p_x + $c}]
    set sel_n [expr {$dac_unit_n_x + $c}]
    cut 1 [expr {$xi + 0.675}] $D
    paint_rect metal2 [expr {$xi + 0.525}] [expr {$D - 0.14}] [expr {$sel_p + 0.15}] [expr {$D + 0.14}]
    cut 1 $sel_p $D
    via_stack $xi $D 1 3
    via_stack $sel_n $D 1 3

    # Inputs of the two units
    via_stack [expr {$dac_unit_p_x + $a - 0.3}] $INP 1 3
    via_stack [expr {$dac_unit_n_x + $a - 0.3}] $INN 1 3

    # Tracks from the bus column to their last tap
    set ends [dict create \
        PH1 [expr {$dac_unit_n_x + $a + 0.2}] PH2 [expr {$dac_unit_n_x + $b + 0.2}] \
        PH1B [expr {$dac_unit_n_x + $a + 0.2}] PH2B [expr {$dac_unit_n_x + $b + 0.2}] \
        REFN [expr {$dac_unit_n_x + $c + 0.45}] REFP [expr {$dac_unit_n_x + $c + 0.45}] \
        INP [expr {$dac_unit_p_x + $a}] INN [expr {$dac_unit_n_x + $a}]]
    dict for {net x_end} $ends {
        set x [dict get $dac_bus_x $net]
        dac_strip $rows $net [expr {$x - 0.15}] $x_end
        paint_centered metal4 $x [dict get $rows $net] 0.3 0.5
        paint_centered via3 $x [dict get $rows $net] 0.2 0.2
    }
    dac_strip $rows D 0 [expr {$sel_n + 0.2}]

    # Rails, ties and well outside the units
    lassign $dac_vss_strap vss0 vss1
    lassign $dac_vdd_strap vdd0 vdd1
    paint_rect metal1 $vss0 0 $right_end 0.5
    paint_rect metal1 $vdd0 [expr {$vdd - 0.25}] $right_end [expr {$vdd + 0.25}]
    set unit_p_end [expr {$dac_unit_p_x + $dac_unit_width}]
    foreach {x0 x1} [list [expr {$xi - 1.2}] $dac_unit_p_x $unit_p_end $dac_unit_n_x] {
        if {$x1 - $x0 > 0.5} {
            substrate_tie $x0 $x1 0.25
            well_tie $x0 $x1 $vdd
        }
    }
    paint_rect nwell [expr {$xi - 1.5}] $well_bottom [expr {$right_end + 0.3}] $well_top
    foreach x [list [expr {$vss0 + 0.15}] [expr {$vss1 - 0.15}]] {
        cut 1 $x 0.25
    }
    foreach x [list [expr {$vdd0 + 0.15}] [expr {$vdd1 - 0.15}]] {
        cut 1 $x $vdd
    }
    paint_rect metal2 $vss0 0 $vss1 0.5
    paint_rect metal2 $vdd0 [expr {$vdd - 0.25}] $vdd1 [expr {$vdd + 0.25}]

    # Ports of the slice, for checking it alone
    set plate_y [dict get $rows B]
    make_pin BP metal3 [expr {$dac_unit_p_x + 0.2}] [expr {$plate_y - 0.15}] [expr {$dac_unit_p_x + 0.8}] [expr {$plate_y + 0.15}]
    make_pin BN metal3 [expr {$dac_unit_n_x + 0.2}] [expr {$plate_y - 0.15}] [expr {$dac_unit_n_x + 0.8}] [expr {$plate_y + 0.15}]
    make_pin D metal3 0 [expr {$D - 0.15}] 0.6 [expr {$D + 0.15}]
    foreach net {PH1 PH1B PH2 PH2B INP INN REFP REFN} {
        set x [dict get $dac_bus_x $net]
        set y [dict get $rows $net]
        make_pin $net metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.45}] [expr {$y + 0.15}]
    }
    make_pin VSS metal1 [expr {$vss0 + 0.4}] 0 [expr {$vss1 - 0.4}] 0.5
    make_pin VDD metal1 [expr {$vdd0 + 0.4}] [expr {$vdd - 0.25}] [expr {$vdd1 - 0.4}] [expr {$vdd + 0.25}]

    save dac_slice
}
