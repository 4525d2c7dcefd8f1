# TOP PLATE SWITCHES
# One side: the nmos pair MT1 MT3 under the middle two of four pmos
# fingers, chained on one diffusion pitch as
#   TOP | MT2 | VCMI | MT2 MT1 | TOP | MT4 MT3 | SUM | MT4 | TOP
# where TOP is TP or TN and SUM is XP or XN.
set switch_columns {0.8 2.0 3.2 4.4}
set switch_width 5.3

proc switch_rows {} {
    global p_sw_top_n_w p_sw_top_p_w p_sw_top_p_ng
    set wn $p_sw_top_n_w
    set wp [expr {$p_sw_top_p_w / $p_sw_top_p_ng}]
    set yn [expr {0.90 + 0.22 + $wn / 2.0}]
    set yp [expr {$yn + $wn / 2.0 + 0.92 + $wp / 2.0}]
    set pad_top [expr {$yp + $wp / 2.0 + 0.22}]
    dict create wn $wn wp $wp yn $yn yp $yp \
        n_bottom [expr {$yn - $wn / 2.0 + 0.07}] n_top [expr {$yn + $wn / 2.0 - 0.07}] \
        p_bottom [expr {$yp - $wp / 2.0 + 0.07}] p_top [expr {$yp + $wp / 2.0 - 0.07}] \
        pad_bottom 0.90 pad_top $pad_top \
        vdd [expr {$pad_top + 0.66}] well_top [expr {$pad_top + 1.16}] \
        well_bottom [expr {$yn + $wn / 2.0 + 0.58}] \
        PH2E 0.30 PH1E 0.85 VCMI [expr {$yn - 0.5}] SUM [expr {$yn + 0.2}] \
        TOP [expr {$yp - 0.4}] TOP_M2 [expr {$yp + 0.5}] \
        PH1EB [expr {$pad_top + 0.05}] PH2EB [expr {$pad_top + 0.61}]
}

proc draw_top_switch {} {
    global p_sw_top_n_w p_sw_top_n_l p_sw_top_n_ng p_sw_top_p_w p_sw_top_p_l p_sw_top_p_ng
    global switch_columns switch_width
    if {$p_sw_top_n_ng != 1 || $p_sw_top_p_ng != 2} {
        error "top plate switch layout is drawn for one nmos and two pmos fingers"
    }
    set rows [switch_rows]
    dict with rows {}
    lassign $switch_columns c0 c1 c2 c3
    set plain {viasrc 0 viadrn 0 viagate 0 doports 0}

    load top_switch -force
    place_device sg13_lv_pmos MT2A $c0 [channel_origin $yp 1 0] w $wp l $p_sw_top_p_l nf 1 topc 1 botc 0 {*}$plain
    place_device sg13_lv_pmos MT2B $c1 [channel_origin $yp 1 0] w $wp l $p_sw_top_p_l nf 1 topc 1 botc 0 {*}$plain
    place_device sg13_lv_pmos MT4A $c2 [channel_origin $yp 1 0] w $wp l $p_sw_top_p_l nf 1 topc 1 botc 0 {*}$plain
    place_device sg13_lv_pmos MT4B $c3 [channel_origin $yp 1 0] w $wp l $p_sw_top_p_l nf 1 topc 1 botc 0 {*}$plain
    place_device sg13_lv_nmos MT1 $c1 [channel_origin $yn 0 1] w $wn l $p_sw_top_n_l nf 1 topc 0 botc 1 {*}$plain
    place_device sg13_lv_nmos MT3 $c2 [channel_origin $yn 0 1] w $wn l $p_sw_top_n_l nf 1 topc 0 botc 1 {*}$plain

    # Diffusion nodes: VCMI, TOP and SUM run through both rows
    set vcmi_x [expr {($c0 + $c1) / 2.0}]
    set top_x [expr {($c1 + $c2) / 2.0}]
    set sum_x [expr {($c2 + $c3) / 2.0}]
    paint_rect metal1 [expr {$c0 + 0.125}] $n_bottom [expr {$c1 - 0.125}] $p_top
    paint_rect metal1 [expr {$c1 + 0.125}] $n_bottom [expr {$c2 - 0.125}] $p_top
    paint_rect metal1 [expr {$c2 + 0.125}] $n_bottom [expr {$c3 - 0.125}] $p_top
    paint_rect metal1 [expr {$c0 - 0.5}] $p_bottom [expr {$c0 - 0.125}] $p_top
    paint_rect metal1 [expr {$c3 + 0.125}] $p_bottom [expr {$c3 + 0.5}] $p_top

    # Outer pmos terminals back to TOP on metal2
    set outer_left [expr {$c0 - 0.3}]
    set outer_right [expr {$c3 + 0.3}]
    foreach x [list $outer_left $top_x $outer_right] {
        cut 1 $x $TOP_M2
    }
    paint_rect metal2 [expr {$outer_left - 0.15}] [expr {$TOP_M2 - 0.15}] [expr {$outer_right + 0.15}] [expr {$TOP_M2 + 0.15}]

    # Terminals up to metal3
    via_stack $vcmi_x $VCMI 1 3
    via_stack $sum_x $SUM 1 3
    via_stack $top_x $TOP 1 3

    # Gates: PH1E and PH2E on the nmos, PH1EB and PH2EB on the pmos
    gate_tap $c1 $pad_bottom down
    via_stack $c1 $PH1E 1 3
    set y [gate_tap $c2 $pad_bottom down]
    cut 1 $c2 $y
    paint_rect metal2 [expr {$c2 - 0.15}] [expr {$PH2E - 0.15}] [expr {$c2 + 0.15}] [expr {$y + 0.15}]
    cut 2 $c2 $PH2E
    foreach x [list $c0 $c1] {
        gate_tap $x $pad_top up
        via_stack $x $PH1EB 1 3
    }
    foreach x [list $c2 $c3] {
        set y [gate_tap $x $pad_top up]
        cut 1 $x $y
        paint_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$PH2EB + 0.15}]
        cut 2 $x $PH2EB
    }

    # Rails, ties and well
    paint_rect metal1 0 0 $switch_width 0.5
    substrate_tie 0 $switch_width 0.25
    paint_rect metal1 0 [expr {$vdd - 0.25}] $switch_width [expr {$vdd + 0.25}]
    well_tie 0 $switch_width $vdd
    paint_rect nwell -0.3 $well_bottom [expr {$switch_width + 0.3}] $well_top

    save top_switch
}
