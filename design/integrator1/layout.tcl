# Magic runs in BUILD/layout, and BUILD holds params.tcl and the GDS
set design_dir [file dirname [file normalize [info script]]]
source [file join [pwd] .. params.tcl]
foreach part {base array dac switch ota} {
    source $design_dir/layout_$part.tcl
}

# FLOORPLAN, bottom to top, in um
set rail_vss {0 0.8}                    ;# metal2
set rail_vdd {1.2 2.0}                  ;# metal3
set slice_bottom 3.0
set slice_pitch 7.0
set slice_count [expr {int($p_sampling_units)}]
set array_y [expr {$slice_bottom + $slice_count * $slice_pitch + 2.0}]
set geometry [array_geometry]
dict with geometry {}
set array_width [expr {[llength $array_columns] * $pitch_x - 0.3}]
set array_top [expr {$array_y + ($rows + 1) * $pitch_y + $plate_h}]
set ota_x 5.5

# Metal3 bars above the array.  Each summing node sits next to its own
# output, never next to the other summing node.
proc bar_y {net} {
    global array_top
    expr {$array_top + [dict get {XP 2.0 OUTP 2.8 OUTN 3.6 XN 4.4} $net]}
}

proc vertical {layer x y0 y1} {
    paint_rect $layer [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}

proc horizontal {layer y x0 x1} {
    paint_rect $layer $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

# Each top-plate switch sits over its sampling column, with its TOP node
# over the strap
set switch_rows_dict [switch_rows]
set switch_y [expr {$array_top + 6.0}]
lassign $switch_columns c0 c1 c2 c3
set top_local [expr {($c1 + $c2) / 2.0}]
set sum_local [expr {($c2 + $c3) / 2.0}]
set vcmi_local [expr {($c0 + $c1) / 2.0}]
set switch_p_x [expr {[lindex [unit_centre [lsearch $array_columns TP] 0] 0] - $top_local}]
set switch_n_x [expr {[lindex [unit_centre [lsearch $array_columns TN] 0] 0] - $top_local}]
set ota_y [expr {$switch_y + [dict get $switch_rows_dict well_top] + 2.5}]

# Metal4 between the array and the OTA, as {x half_width y0 y1}
set below_ota {}
set bar_xs [dict create XP {} XN {} OUTP {} OUTN {}]
for {set column 1} {$column < [llength $array_columns] - 1} {incr column} {
    set net [lindex $array_columns $column]
    if {$net in {XP XN}} {
        lassign [unit_centre $column 0] x
        set out [dict get $array_bottom_net $net]
        set track [integrating_track $column]
        lappend below_ota [list $x 0.2 [expr {[bar_y $net] - 0.2}] [expr {[bar_y $net] + 0.2}]]
        lappend below_ota [list $track 0.15 $array_top [expr {[bar_y $out] + 0.15}]]
        dict lappend bar_xs $net $x
        dict lappend bar_xs $out $track
    }
}
foreach {net switch_x} [list XP $switch_p_x XN $switch_n_x] {
    set y [expr {$switch_y + [dict get $switch_rows_dict TOP]}]
    lappend below_ota [list [expr {$switch_x + $top_local}] 0.2 [expr {$y - 0.2}] [expr {$y + 0.2}]]
    set x [expr {$switch_x + $sum_local}]
    set y [expr {$switch_y + [dict get $switch_rows_dict SUM]}]
    lappend below_ota [list $x 0.15 [expr {[bar_y $net] - 0.15}] [expr {$y + 0.15}]]
    dict lappend bar_xs $net $x
}

# Each port of the OTA drops on metal4 from its bar to the cell, so it
# keeps 0.21 um from every metal4 wire that its span meets, of its own net
# too because their vias may share a bar. Columns are given to the OTA in
# its own coordinates.
set drops [dict create]
foreach {net pin} {XP VIP XN VIN OUTP VON OUTN VOP} {
    set y0 [expr {[bar_y $net] - 0.15 - 0.21}]
    set blocked {}
    foreach wire $below_ota {
        lassign $wire x half w0 w1
        if {$w0 < $ota_y && $w1 > $y0} {
            set reach [expr {$half + 0.21 + 0.15}]
            lappend blocked [list [expr {$x - $reach - $ota_x}] [expr {$x + $reach - $ota_x}]]
        }
    }
    set xs [dict get $bar_xs $net]
    set preferred [dict get [dict create XP 0.0 XN 1000.0 \
        OUTP [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0 - $ota_x}] \
        OUTN [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0 - $ota_x}]] $net]
    dict set drops $pin [list $preferred $blocked]
}

# OTA, as wide as the array right of the slice buses, or wider where its
# stubs need it
units microns
drc off
draw_ota [expr {$array_width - $ota_x}] $drops
units microns
snap internal

# SUBCELLS
draw_dac_unit
draw_dac_slice
draw_capacitor_array
draw_top_switch

load integrator1 -force
drc off

# DAC SLICES
set slice_rows [dac_rows]
for {set k 0} {$k < $slice_count} {incr k} {
    place_cell dac_slice XS$k 0 [expr {$slice_bottom + $k * $slice_pitch}]
}
set top_slice_y [expr {$slice_bottom + ($slice_count - 1) * $slice_pitch}]

# CAPACITOR ARRAY
place_cell capacitor_array XARRAY 0 $array_y

# Bottom plate tracks down to their slices
for {set k 0} {$k < $slice_count} {incr k} {
    set y [expr {$slice_bottom + $k * $slice_pitch + [dict get $slice_rows B]}]
    foreach column [list [lsearch $array_columns TP] [lsearch $array_columns TN]] {
        set x [sampling_track $column $k]
        vertical metal4 $x [expr {$y - 0.15}] [expr {$array_y - 1.9}]
        cut 3 $x $y
    }
}

# Dummy ring to the VSS strap
lassign $dac_vss_strap vss0 vss1
set vss_x [expr {($vss0 + $vss1) / 2.0}]
via_stack $vss_x [expr {$array_y - 0.75}] 2 5

# TOP PLATE SWITCHES
place_cell top_switch XSWP $switch_p_x $switch_y
place_cell top_switch XSWN $switch_n_x $switch_y

# OTA PLACEMENT
# The cell is moved once more if its origin is not its lower left corner
place_cell ota XOTA $ota_x $ota_y
select cell XOTA
lassign [box values] ox0 oy0 ox1 oy1
select clear
if {abs($ox0 - $ota_x) > 0.001 || abs($oy0 - $ota_y) > 0.001} {
    select cell XOTA
    delete
    place_cell ota XOTA [expr {2 * $ota_x - $ox0}] [expr {2 * $ota_y - $oy0}]
    select cell XOTA
    lassign [box values] ox0 oy0 ox1 oy1
    select clear
}
set block_width [expr {max($array_width, $ox1) + 0.5}]

# Ports of the OTA, found by their labels
proc ota_pin {name} {
    lassign [label_box XOTA/$name] x0 y0 x1 y1
    list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] $x0 $y0 $x1 $y1
}

# SUMMING NODES AND OUTPUTS
# Column nets leave the array on metal5 straps and meet on metal3 bars
set bar_ends [dict create XP {} XN {} OUTP {} OUTN {}]
for {set column 1} {$column < [llength $array_columns] - 1} {incr column} {
    set net [lindex $array_columns $column]
    lassign [unit_centre $column 0] x
    if {$net in {XP XN}} {
        set y [bar_y $net]
        paint_rect metal5 [expr {$x - 1.0}] [expr {$array_top + 1.0}] [expr {$x + 1.0}] [expr {$y + 0.3}]
        via_stack $x $y 3 5
        dict lappend bar_ends $net $x
        set out [dict get $array_bottom_net $net]
        set track [integrating_track $column]
        set y [bar_y $out]
        vertical metal4 $track $array_top [expr {$y + 0.15}]
        cut 3 $track $y
        dict lappend bar_ends $out $track
    }
}

# Top plates TP and TN into the switches
foreach {column switch_x} [list [lsearch $array_columns TP] $switch_p_x [lsearch $array_columns TN] $switch_n_x] {
    lassign [unit_centre $column 0] x
    set y [expr {$switch_y + [dict get $switch_rows_dict TOP]}]
    paint_rect metal5 [expr {$x - 1.0}] [expr {$array_top + 1.0}] [expr {$x + 1.0}] [expr {$y + 0.4}]
    via_stack [expr {$switch_x + $top_local}] $y 3 5
    paint_centered metal3 [expr {$switch_x + $top_local}] $y 0.4 0.4
}

# Summing nodes into the switches
foreach {net switch_x} [list XP $switch_p_x XN $switch_n_x] {
    set x [expr {$switch_x + $sum_local}]
    set y [expr {$switch_y + [dict get $switch_rows_dict SUM]}]
    vertical metal4 $x [bar_y $net] $y
    cut 3 $x [bar_y $net]
    cut 3 $x $y
    paint_centered metal3 $x $y 0.4 0.4
    dict lappend bar_ends $net $x
}

# Summing nodes and outputs up to the OTA
foreach {net pin} {XP VIP XN VIN OUTP VON OUTN VOP} {
    lassign [ota_pin $pin] x y x0 y0 x1 y1
    vertical metal4 $x [expr {[bar_y $net] - 0.15}] [expr {$y0 + 0.3}]
    cut 3 $x [bar_y $net]
    dict lappend bar_ends $net $x
}
foreach net {OUTP OUTN} {
    dict lappend bar_ends $net $block_width
}
dict for {net xs} $bar_ends {
    horizontal metal3 [bar_y $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
}

# The XN bar is the top one, so the switch controls above it would couple
# to XN alone. A VSS line on metal3 between them takes that coupling.
set shield_y [expr {([bar_y XN] + $switch_y) / 2.0}]
set shield_x [expr {$switch_p_x + 0.3}]
horizontal metal3 $shield_y [expr {$shield_x - 0.2}] [expr {$block_width - 0.3}]
paint_rect metal3 [expr {$shield_x - 0.2}] $shield_y [expr {$shield_x + 0.2}] [expr {$switch_y + 0.45}]
via_stack $shield_x [expr {$switch_y + 0.25}] 1 3

# SUPPLIES
lassign $dac_vdd_strap vdd0 vdd1
set vdd_x [expr {($vdd0 + $vdd1) / 2.0}]
lassign $rail_vss r0 r1
paint_rect metal2 0 $r0 $block_width $r1
lassign $rail_vdd d0 d1
paint_rect metal3 0 $d0 $block_width $d1
foreach x [list [expr {$vdd0 + 0.15}] [expr {$vdd1 - 0.15}]] {
    cut 2 $x [expr {($d0 + $d1) / 2.0}]
}
lassign [ota_pin VSS] x vss_pin_y px0 py0 px1 py1
lassign [ota_pin VDD] x vdd_pin_y qx0 qy0 qx1 qy1
paint_rect metal2 $vss0 $r0 $vss1 [expr {$vss_pin_y + 0.3}]
paint_rect metal2 $vdd0 $d0 $vdd1 [expr {$vdd_pin_y + 0.3}]
foreach x [list $vss_x $vdd_x] y [list $vss_pin_y $vdd_pin_y] x1 [list $px0 $qx0] {
    cut 2 $x $y
    paint_rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x1 + 0.5}] [expr {$y + 0.25}]
}

# Switch supplies and guard ring.  The p+ ring on VSS closes over the
# bottom tie row of the switches, so VDD reaches them on metal2.
set switch_right [expr {$switch_n_x + $switch_width}]
set ring_x0 [expr {$switch_p_x - 1.3}]
set ring_x1 [expr {$switch_right + 1.3}]
set ring_y1 [expr {$switch_y + [dict get $switch_rows_dict well_top] + 1.0}]
paint_rect metal1 $vss0 $switch_y $ring_x1 [expr {$switch_y + 0.5}]
substrate_tie $ring_x0 $switch_p_x [expr {$switch_y + 0.25}]
substrate_tie $switch_right $ring_x1 [expr {$switch_y + 0.25}]
set gap_x0 [expr {$switch_p_x + $switch_width}]
substrate_tie $gap_x0 $switch_n_x [expr {$switch_y + 0.25}]
well_tie $gap_x0 $switch_n_x [expr {$switch_y + [dict get $switch_rows_dict vdd]}]
paint_rect nwell $gap_x0 [expr {$switch_y + [dict get $switch_rows_dict well_bottom]}] \
    $switch_n_x [expr {$switch_y + [dict get $switch_rows_dict well_top]}]
foreach x [list $ring_x0 [expr {$ring_x1 - 0.5}]] {
    paint_rect metal1 $x $switch_y [expr {$x + 0.5}] $ring_y1
    paint_rect psd $x [expr {$switch_y + 0.05}] [expr {$x + 0.5}] [expr {$ring_y1 - 0.05}]
    paint_rect psc [expr {$x + 0.17}] [expr {$switch_y + 0.6}] [expr {$x + 0.33}] [expr {$ring_y1 - 0.6}]
}
paint_rect metal1 $ring_x0 [expr {$ring_y1 - 0.5}] $ring_x1 $ring_y1
substrate_tie $ring_x0 $ring_x1 [expr {$ring_y1 - 0.25}]
foreach x [list [expr {$vss0 + 0.15}] [expr {$vss1 - 0.15}]] {
    cut 1 $x [expr {$switch_y + 0.25}]
}

set y [expr {$switch_y + [dict get $switch_rows_dict vdd]}]
paint_rect metal1 $switch_p_x [expr {$y - 0.25}] $switch_right [expr {$y + 0.25}]
paint_rect metal2 $vdd0 [expr {$y - 0.15}] [expr {$switch_p_x + 0.3}] [expr {$y + 0.15}]
cut 1 [expr {$switch_p_x + 0.15}] $y

# SLICE BUSES
set bus_top [dict create]
dict for {net x} $dac_bus_x {
    dict set bus_top $net [expr {$top_slice_y + [dict get $slice_rows $net] + 0.25}]
}
foreach net {PH1 PH1B PH2 PH2B} {
    lassign [ota_pin $net] px y x0 y0 x1 y1
    set x [dict get $dac_bus_x $net]
    dict set bus_top $net [expr {$y + 0.25}]
    horizontal metal3 $y [expr {$x - 0.15}] [expr {$x0 + 0.5}]
    cut 3 $x $y
}
dict for {net x} $dac_bus_x {
    vertical metal4 $x 0 [dict get $bus_top $net]
    make_pin $net metal4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5
}
vertical metal4 $dac_shield_x [expr {[lindex $rail_vss 0] + 0.1}] [dict get $bus_top PH2B]
via_stack $dac_shield_x [expr {[lindex $rail_vss 0] + 0.4}] 2 4

# SWITCH CONTROLS AND VCMI, to the right edge
foreach net {PH1E PH2E PH1EB PH2EB VCMI} {
    set y [expr {$switch_y + [dict get $switch_rows_dict $net]}]
    set x0 [expr {$switch_p_x + [dict get [dict create PH1E $c1 PH2E $c2 PH1EB $c0 PH2EB $c2 VCMI $vcmi_local] $net] - 0.15}]
    horizontal metal3 $y $x0 $block_width
    make_pin $net metal3 [expr {$block_width - 0.6}] [expr {$y - 0.15}] $block_width [expr {$y + 0.15}]
}

# PORTS
for {set k 0} {$k < $slice_count} {incr k} {
    set y [expr {$slice_bottom + $k * $slice_pitch + [dict get $slice_rows D]}]
    make_pin D$k metal3 0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
}
foreach net {IBIAS VCMO} {
    lassign [ota_pin $net] x y x0 y0 x1 y1
    horizontal metal3 $y 0 [expr {$x0 + 0.5}]
    make_pin $net metal3 0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]
}
foreach net {OUTP OUTN} {
    set y [bar_y $net]
    make_pin $net metal3 [expr {$block_width - 0.6}] [expr {$y - 0.15}] $block_width [expr {$y + 0.15}]
}
make_pin VSS metal2 0 $r0 1.0 $r1
make_pin VDD metal3 0 $d0 1.0 $d1

# OUTPUT
select top cell
lassign [box values] bx0 by0 bx1 by1
puts "integrator1: [format %.2f [expr {$bx1 - $bx0}]] x [format %.2f [expr {$by1 - $by0}]] um"
gds write [file join [pwd] .. integrator1.gds]
quit -noprompt
