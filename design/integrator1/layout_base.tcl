# DRAWING HELPERS
proc grid_snap {value} {
    expr {round($value * 200.0) / 200.0}
}

proc um {value} {
    return "[grid_snap $value]um"
}

proc paint_rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# The centre is snapped first, so that a via keeps its full size
proc paint_centered {layer x y width height} {
    set x [grid_snap $x]
    set y [grid_snap $y]
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    paint_rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# Metal names by level, 1 to 6 (6 is TopMetal1)
proc metal_name {level} {
    lindex {- metal1 metal2 metal3 metal4 metal5 metal6} $level
}

# One cut between metal level and level + 1, with 0.3 um landing pads.
# Every pad that is not part of a wire must be grown by the caller to
# meet the minimum metal area.
proc cut {level x y} {
    paint_centered [metal_name $level] $x $y 0.3 0.3
    paint_centered [metal_name [expr {$level + 1}]] $x $y 0.3 0.3
    paint_centered via$level $x $y 0.2 0.2
}

# Via stack from metal level low up to level high.  Intermediate pads are
# 0.4 um square, so a stack meets the metal area rules on its own.
proc via_stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        cut $level $x $y
        if {$level > $low} {
            paint_centered [metal_name $level] $x $y 0.4 0.4
        }
    }
}

# TopVia1 between metal5 and TopMetal1
proc top_cut {x y} {
    paint_centered metal5 $x $y 0.8 0.8
    paint_centered metal6 $x $y 1.64 1.64
    paint_centered via5 $x $y 0.62 0.62
}

proc make_pin {name layer x0 y0 x1 y1} {
    paint_rect $layer $x0 $y0 $x1 $y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    select area label
    port make
    select clear
}

# DEVICES
# Each generated device is drawn once and placed by its origin.  With a
# gate contact on one side only, the generator moves the channel 0.095 um
# off the origin, away from the contact, so callers place by the channel
# centre through channel_origin.
proc channel_origin {y topc botc} {
    expr {$y + 0.095 * ($topc - $botc)}
}

proc place_device {kind name x y args} {
    global device_cells
    set key [list $kind {*}$args]
    if {![info exists device_cells($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$kind generated_device {*}$args
        set device_cells($key) [instance list celldef generated_device]
        select cell generated_device
        delete
    }
    box values 0 0 0 0
    getcell $device_cells($key) child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

proc place_cell {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# Box of a label, found by name, in um
proc label_box {name} {
    set saved [units]
    units microns
    findlabel $name
    set result [box values]
    units {*}$saved
    return $result
}

# SUBSTRATE AND WELL TIES
proc substrate_tie {x0 x1 y} {
    paint_rect psd $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    paint_rect psc [expr {$x0 + 0.1}] [expr {$y - 0.13}] [expr {$x1 - 0.1}] [expr {$y + 0.13}]
}

proc well_tie {x0 x1 y} {
    paint_rect nsd $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    paint_rect nsc [expr {$x0 + 0.1}] [expr {$y - 0.13}] [expr {$x1 - 0.1}] [expr {$y + 0.13}]
}
