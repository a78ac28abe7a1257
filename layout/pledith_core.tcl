drc off
units microns
snap internal

# wiring plan
# Devices stand in rows. Every source, drain and tap is strapped down on metal2 to a metal3
# track in the channel below its row, every gate up to a track in the channel above it. Each
# net has its own track in a channel and its own metal4 column across the channels, so no two
# nets ever cross on one layer.
set pitch_track 0.5
set pitch_column 0.6
set device_gap 0.6
set well_gap 1.6

proc um {value} {return "${value}um"}

proc paint_box {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a cut with its metals stretched along the wires, vertical on the even metals
proc via_pad {layer x y} {
    set below [dict get {via1 m1 via2 m2 via3 m3} $layer]
    set above [dict get {via1 m2 via2 m3 via3 m4} $layer]
    foreach metal [list $below $above] {
        if {$metal in {m2 m4}} {
            paint_box $metal [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        } elseif {$metal eq "m1"} {
            paint_box $metal [expr {$x - 0.11}] [expr {$y - 0.16}] [expr {$x + 0.11}] [expr {$y + 0.16}]
        } elseif {$metal eq "m3"} {
            paint_box $metal [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        }
    }
    paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc label_point {path} {
    findlabel $path
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# MIM capacitors

# TopVia1 down to a pad
# The caller paints TopMetal1 0.32 um around the TopVia1 box.
proc capacitor_drop {x y} {
    paint_box via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    paint_box m5 [expr {$x - 0.31}] [expr {$y - 0.85}] [expr {$x + 0.31}] [expr {$y - 0.31}]
    return [capacitor_pad $x [expr {$y - 0.6}]]
}

# metal4 pad, with Via4 up to metal5
proc capacitor_pad {x y {via 1}} {
    paint_box m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    if {$via} {paint_box via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
    return [list [expr {round($x * 200) / 200.0}] [expr {round($y * 200) / 200.0}]]
}

proc capacitor_array {x y} {
    set unit 3.65
    set gap 2.0
    set skirt [expr {$unit / 2 + 0.6}]
    set plate [expr {$unit / 2 - 0.2}]
    set pitch [expr {2 * $skirt + $gap}]
    set cx [expr {$x + 2 * $pitch + $skirt}]
    set cy [expr {$y + 2 * $pitch + $skirt}]

    # units, dummies on the ring and on three inner corners
    set roles {0,0 xcs 0,1 xci1 1,0 xci2 0,-1 xci3 -1,0 xci4 1,-1 xci5}
    set count 0
    for {set i -2} {$i <= 2} {incr i} {
        for {set j -2} {$j <= 2} {incr j} {
            if {[dict exists $roles $i,$j]} {
                set name [dict get $roles $i,$j]
            } else {
                set name xcdummy[incr count]
            }
            set left [expr {$cx + $i * $pitch - $skirt}]
            set bottom [expr {$cy + $j * $pitch - $skirt}]
            box values [um $left] [um $bottom] [um $left] [um $bottom]
            magic::gencell sg13g2::cap_cmim $name w $unit l $unit
        }
    }

    # ring plates and shield around Cs
    # The metal5 shield is tied to the upper left dummy. Without it the bottom plates of Cs and
    # the side Ci face each other across the gap, about 0.6 fF from plate to F.
    set shield [expr {$skirt + $gap / 2}]
    foreach {layer middle reach} [list m5 [expr {2 * $pitch}] $skirt m6 [expr {2 * $pitch}] $plate m5 $shield 0.2] {
        set outer [expr {$middle + $reach}]
        set inner [expr {$middle - $reach}]
        paint_box $layer [expr {$cx - $outer}] [expr {$cy - $outer}] [expr {$cx + $outer}] [expr {$cy - $inner}]
        paint_box $layer [expr {$cx - $outer}] [expr {$cy + $inner}] [expr {$cx + $outer}] [expr {$cy + $outer}]
        paint_box $layer [expr {$cx - $outer}] [expr {$cy - $outer}] [expr {$cx - $inner}] [expr {$cy + $outer}]
        paint_box $layer [expr {$cx + $inner}] [expr {$cy - $outer}] [expr {$cx + $outer}] [expr {$cy + $outer}]
    }
    set edge [expr {$pitch - $skirt}]
    paint_box m5 [expr {$cx - $edge - 0.3}] [expr {$cy + $shield - 0.2}] [expr {$cx - $shield + 0.2}] [expr {$cy + $edge + 0.3}]

    # links between neighbours
    set links [list \
        m6 $plate 1.64 {0 0 0 1  0 0 1 0  0 0 0 -1  0 0 -1 0  1 -1 0 -1} \
        m5 $skirt 1.0 {1 -1 1 0  1 -1 0 -1} \
        m6 $plate 1.64 {-1 1 -2 1  1 1 2 1  -1 -1 -2 -1} \
        m5 $skirt 1.0 {-1 1 -2 1  1 1 2 1  -1 -1 -2 -1}]
    foreach {layer reach width pairs} $links {
        foreach {i1 j1 i2 j2} $pairs {
            set x1 [expr {$cx + min($i1, $i2) * $pitch}]
            set x2 [expr {$cx + max($i1, $i2) * $pitch}]
            set y1 [expr {$cy + min($j1, $j2) * $pitch}]
            set y2 [expr {$cy + max($j1, $j2) * $pitch}]
            if {$i1 == $i2} {
                paint_box $layer [expr {$x1 - $width / 2}] [expr {$y1 + $reach}] [expr {$x1 + $width / 2}] [expr {$y2 - $reach}]
            } else {
                paint_box $layer [expr {$x1 + $reach}] [expr {$y1 - $width / 2}] [expr {$x2 - $reach}] [expr {$y1 + $width / 2}]
            }
        }
    }

    # vias sit in the metal5 skirts, clear of the MIM
    set near [expr {$skirt - 0.3}]
    set far [expr {$pitch - $skirt + 0.3}]
    set pad_y [expr {$y - 2.4}]

    # F: sides joined under the upper dummies
    foreach side {-1 1} {
        set corner_x [expr {$cx + $side * $far}]
        set corner_y [expr {$cy + $far}]
        paint_box m4 [expr {$corner_x - 0.15}] [expr {$cy + $near - 0.15}] [expr {$corner_x + 0.15}] [expr {$corner_y + 0.15}]
        paint_box m4 [expr {min($corner_x, $cx + $side * $near) - 0.15}] [expr {$corner_y - 0.15}] \
            [expr {max($corner_x, $cx + $side * $near) + 0.15}] [expr {$corner_y + 0.15}]
        foreach {via_x via_y} [list $corner_x [expr {$cy + $near}] [expr {$cx + $side * $near}] $corner_y] {
            paint_box via4 [expr {$via_x - 0.1}] [expr {$via_y - 0.1}] [expr {$via_x + 0.1}] [expr {$via_y + 0.1}]
        }
    }
    set f_x [expr {$cx + $far}]
    set f_y [expr {$cy - $pitch - $near}]
    paint_box via4 [expr {$f_x - 0.1}] [expr {$f_y - 0.1}] [expr {$f_x + 0.1}] [expr {$f_y + 0.1}]
    paint_box m4 [expr {$f_x - 0.15}] $pad_y [expr {$f_x + 0.15}] [expr {$f_y + 0.15}]
    dict set pads F [capacitor_pad $f_x $pad_y 0]

    # plate: stair to the lower left dummy
    # The stair crosses the gap corner diagonally, so it passes under no Ci bottom plate.
    set step $near
    while {$step < $far} {
        set corner_x [expr {$cx - $step}]
        set corner_y [expr {$cy - $step}]
        paint_box m4 [expr {$corner_x - 0.25}] [expr {$corner_y - 0.25}] [expr {$corner_x + 0.25}] [expr {$corner_y + 0.25}]
        set step [expr {$step + 0.3}]
    }
    set plate_x [expr {$cx - $far}]
    paint_box via4 [expr {$cx - $near - 0.1}] [expr {$cy - $near - 0.1}] [expr {$cx - $near + 0.1}] [expr {$cy - $near + 0.1}]
    paint_box m4 [expr {$plate_x - 0.25}] [expr {$cy - $far - 0.25}] [expr {$plate_x + 0.25}] [expr {$cy - $far + 0.25}]
    paint_box m4 [expr {$plate_x - 0.15}] $pad_y [expr {$plate_x + 0.15}] [expr {$cy - $far}]
    dict set pads plate [capacitor_pad $plate_x $pad_y 0]

    # X: TopMetal2 over the ring
    # The landing ends 0.85 um below the edge, 1.65 um clear of the ring's TopMetal1.
    set landing [expr {$y - 0.85}]
    set lower [expr {$cy - $pitch}]
    paint_box m7 [expr {$cx - 1.0}] [expr {$landing - 1.95}] [expr {$cx + 1.0}] [expr {$lower - $plate + 1.95}]
    paint_box via6 [expr {$cx - 0.95}] [expr {$lower - $plate}] [expr {$cx + 0.95}] [expr {$lower - $plate + 1.9}]
    paint_box m6 [expr {$cx - 1.0}] [expr {$landing - 1.9}] [expr {$cx + 1.93}] $landing
    paint_box via6 [expr {$cx - 0.95}] [expr {$landing - 1.9}] [expr {$cx + 0.95}] $landing
    dict set pads X [capacitor_drop [expr {$cx + 1.3}] [expr {$pad_y + 0.6}]]

    # VSS: both ring plates
    set vss_x [expr {$cx - $pitch}]
    paint_box m6 [expr {$vss_x - 0.82}] [expr {$pad_y + 0.6 - 0.63}] [expr {$vss_x + 0.82}] [expr {$y + 0.8}]
    paint_box m5 [expr {$vss_x - 0.31}] [expr {$pad_y + 0.6}] [expr {$vss_x + 0.31}] $y
    dict set pads VSS [capacitor_drop $vss_x [expr {$pad_y + 0.6}]]
    return $pads
}

proc mim_capacitor {name x y size top bottom} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::cap_cmim $name w $size l $size

    # top plate left, bottom right
    set top_x [expr {$x + 1.62}]
    set bottom_x [expr {$x + $size + 1.2 - 0.31}]
    paint_box m6 [expr {$x + 0.8}] [expr {$y - 1.33}] [expr {$x + 2.44}] [expr {$y + 1.3}]
    paint_box m5 [expr {$bottom_x - 0.31}] [expr {$y - 1.55}] [expr {$bottom_x + 0.31}] $y
    return [dict create $top [capacitor_drop $top_x [expr {$y - 0.7}]] \
        $bottom [capacitor_pad $bottom_x [expr {$y - 1.3}]]]
}

# a block is described row by row, bottom first
# row: {type bulk {name model w l nf drain gate source ?options?} ...}
# Options: flip brings the diffusions up and the gate down, with the device against the row's
# top; diode joins the drain to the gate contact on metal1; at X starts the device at x = X or
# further right. An entry {tap} is a substrate or well tie within the row.
proc block_begin {name} {
    global block
    array unset block
    set block(name) $name
    set block(rows) {}
    set block(pads) {}
    set block(columns_fixed) {}
    set block(quiet) {}
    set block(spaced) {}
    set block(shared) {}
    # only the first block can take over the empty cell Magic starts with
    if {"(UNNAMED)" in [cellname list allcells]} {cellname rename (UNNAMED) $name}
    load $name
    box values 0 0 0 0
}

proc row {type bulk devices} {
    global block
    lappend block(rows) [list $type $bulk $devices]
}

proc channel_nets {index side} {
    lassign [lindex $::block(rows) $index] type bulk devices
    if {$type eq "r"} {
        lassign $devices name w l segments end_a end_b
        return [expr {$side eq "down" ? [list $bulk] : [list $end_a $end_b]}]
    }
    set nets [expr {$side eq "down" ? [list $bulk] : {}}]
    foreach device $devices {
        lassign $device name model w l nf drain gate source options
        if {$name eq "tap"} continue
        set diffusions [expr {"diode" in $options ? [list $source] : [list $drain $source]}]
        set these [expr {($side eq "down") != ("flip" in $options) ? $diffusions : [list $gate]}]
        foreach net $these {if {$net ni $nets} {lappend nets $net}}
    }
    return $nets
}

proc tap {type net x y height} {
    global block
    if {$type eq "n"} {set diffusion psubdiff; set contact psc} else {set diffusion nsubdiff; set contact nsc}
    paint_box $diffusion $x $y [expr {$x + 0.62}] [expr {$y + $height}]
    paint_box $contact [expr {$x + 0.15}] [expr {$y + 0.15}] [expr {$x + 0.47}] [expr {$y + $height - 0.15}]
    paint_box m1 [expr {$x + 0.15}] [expr {$y + 0.09}] [expr {$x + 0.47}] [expr {$y + $height - 0.09}]
    set center_x [expr {$x + 0.31}]
    set via_y [expr {$y - 0.3}]
    paint_box m1 [expr {$center_x - 0.1}] [expr {$via_y - 0.15}] [expr {$center_x + 0.1}] [expr {$y + 0.3}]
    via_pad via1 $center_x $via_y
    lappend block(pads) [list $net $center_x $via_y down $block(current_row)]
    return [expr {$x + 0.62}]
}

# an rppd in straight segments joined in series at alternate ends, with its own substrate ring
proc place_resistor {index y} {
    global block
    lassign [lindex $block(rows) $index] type bulk resistor
    lassign $resistor name w l segments end_a end_b
    box values [um 0.5] [um $y] [um 0.5] [um $y]
    magic::gencell sg13g2::rppd $name w $w l $l nx $segments bar 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [um 0] [um [expr {$y - $y1}]]
    for {set i 0} {$i < $segments - 1} {incr i} {
        set end [expr {$i % 2 == 0 ? "R2" : "R1"}]
        lassign [label_point $name/${end}_$i] xa ya
        lassign [label_point $name/${end}_[expr {$i + 1}]] xb yb
        paint_box m2 $xa [expr {$ya - 0.1}] $xb [expr {$ya + 0.1}]
    }
    lassign [label_point $name/R1_0] xa ya
    lappend block(pads) [list $end_a $xa $ya up $index]
    set last [expr {$segments - 1}]
    lassign [label_point $name/[expr {$last % 2 == 0 ? "R2" : "R1"}]_$last] xb yb
    lappend block(pads) [list $end_b $xb $yb up $index]
    lassign [label_point $name/B] xc yc
    via_pad via1 $xc $yc
    lappend block(pads) [list $bulk $xc $yc down $index]
    set block(row_$index) [list $y [expr {$y + $y2 - $y1}] [expr {$x2 + 0.5 - $x1}]]
    return [expr {$y + $y2 - $y1}]
}

# diffusions alternate from the left, drain first, each brought on metal1 to a via at via_y
proc device_straps {device via_y side index} {
    global block
    lassign $device name model w l nf drain gate source options
    if {$nf == 1} {
        lassign [label_point $name/D] first_x contact_y
        set pitch [expr {[lindex [label_point $name/S] 0] - $first_x}]
    } else {
        lassign [label_point $name/D0] first_x contact_y
        set pitch [expr {[lindex [label_point $name/S1] 0] - $first_x}]
    }
    lassign [label_point $name/G] gate_x gate_y
    set block(gate_$name) [list $gate_x $gate_y $gate]
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 == 0 ? $drain : $source}]
        set contact_x [expr {$first_x + $i * $pitch}]
        if {$i % 2 == 0 && "diode" in $options} {
            # the drain goes along the finger to the gate contact, past the end of the channel
            paint_box m1 [expr {$contact_x - 0.08}] [expr {min($contact_y, $gate_y) - 0.1}] \
                [expr {$contact_x + 0.08}] [expr {max($contact_y, $gate_y) + 0.1}]
            paint_box m1 [expr {min($contact_x, $gate_x) - 0.08}] [expr {$gate_y - 0.1}] \
                [expr {max($contact_x, $gate_x)}] [expr {$gate_y + 0.1}]
            continue
        }
        paint_box m1 [expr {$contact_x - 0.1}] [expr {min($via_y, $contact_y) - ($side eq "down" ? 0.15 : 0)}] \
            [expr {$contact_x + 0.1}] [expr {max($via_y, $contact_y) + ($side eq "up" ? 0.15 : 0)}]
        via_pad via1 $contact_x $via_y
        lappend block(pads) [list $net $contact_x $via_y $side $index]
    }
}

# place one row with its bottom edge at y and return its top edge
proc place_row {index y} {
    global block device_gap
    lassign [lindex $block(rows) $index] type bulk devices
    if {$type eq "r"} {return [place_resistor $index $y]}
    set block(current_row) $index
    set height 0.9
    # a block may space its devices closer by row type; the box of a p device holds its well
    set gap [expr {[info exists block(gap_$type)] ? $block(gap_$type) : $device_gap}]
    set x [expr {0.62 + $gap}]
    set flipped {}
    set ties {}
    foreach device $devices {
        lassign $device name model w l nf drain gate source options
        if {$name eq "tap"} {
            lappend ties $x
            set x [expr {$x + 0.62 + $gap}]
            continue
        }
        set flip [expr {"flip" in $options}]
        set at [lsearch -exact $options at]
        if {$at >= 0} {set x [expr {max($x, [lindex $options $at+1])}]}
        box values [um $x] [um $y] [um $x] [um $y]
        # The generator's gate bar reaches over the source and drain, where it couples the gate
        # to both and comes too close to a narrow finger's contacts, so a single finger has none.
        set finger [expr {double($w) / $nf}]
        set joined [expr {$nf > 1}]
        magic::gencell sg13g2::$model $name w $finger l $l nf $nf guard 0 topc [expr {!$flip}] botc $flip \
            conn_gates $joined viagate 0 viasrc 0 viadrn 0
        select cell $name
        lassign [box values] x1 y1 x2 y2
        set block(box_$name) [list $x1 $y1 $x2 $y2]
        set height [expr {max($height, $y2 - $y1)}]
        set x [expr {$x2 + $gap}]
        if {$flip} {
            lappend flipped $device
        } else {
            device_straps $device [expr {$y - 0.3}] down $index
        }
    }

    foreach tie $ties {tap $type $bulk $tie $y $height}
    set devices [lmap device $devices {if {[lindex $device 0] eq "tap"} continue else {set device}}]

    # flipped devices stand against the row's top, their diffusions strapped up
    foreach device $flipped {
        set name [lindex $device 0]
        lassign $block(box_$name) x1 y1 x2 y2
        select cell $name
        move [um 0] [um [expr {$y + $height - $y2}]]
        set block(box_$name) [list $x1 [expr {$y + $height - $y2 + $y1}] $x2 [expr {$y + $height}]]
        device_straps $device [expr {$y + $height + 0.3}] up $index
    }

    # A long p device out of latch-up reach of both end taps gets a tie along its top, in two
    # halves either side of its gate strap, each strapped down to the bulk track. A short one
    # out of reach is left to DRC (LU.a), because its row is too long.
    set reach 19.0
    if {$type eq "p"} {
        foreach device $devices {
            set name [lindex $device 0]
            lassign $block(box_$name) x1 y1 x2 y2
            if {$x2 - $x1 < 4.0 || max($x1, 0.62 + $reach) >= min($x2, $x - $reach)} continue
            set gate_x [lindex $block(gate_$name) 0]
            set strip_y [expr {$y2 + 0.3}]
            foreach {left right} [list [expr {$x1 + 0.3}] [expr {$gate_x - 0.5}] \
                    [expr {$gate_x + 0.5}] [expr {$x2 - 0.3}]] {
                paint_box nsubdiff $left $strip_y $right [expr {$strip_y + 0.62}]
                paint_box nsc [expr {$left + 0.15}] [expr {$strip_y + 0.15}] \
                    [expr {$right - 0.15}] [expr {$strip_y + 0.47}]
                paint_box m1 [expr {$left + 0.09}] [expr {$strip_y + 0.15}] \
                    [expr {$right - 0.09}] [expr {$strip_y + 0.47}]
                set pad_x [expr {($left + $right) / 2.0}]
                via_pad via1 $pad_x [expr {$strip_y + 0.31}]
                lappend block(pads) [list $bulk $pad_x [expr {$strip_y + 0.31}] down $index]
            }
            set height [expr {max($height, $strip_y + 0.62 - $y)}]
        }
    }

    foreach device $devices {
        set name [lindex $device 0]
        lassign $block(gate_$name) gate_x gate_y gate
        if {"flip" in [lindex $device 8]} {
            set via_y [expr {$y - 0.3}]
            paint_box m1 [expr {$gate_x - 0.1}] [expr {$via_y - 0.15}] [expr {$gate_x + 0.1}] $gate_y
            via_pad via1 $gate_x $via_y
            lappend block(pads) [list $gate $gate_x $via_y down $index]
            continue
        }
        set via_y [expr {$y + $height + 0.3}]
        paint_box m1 [expr {$gate_x - 0.1}] $gate_y [expr {$gate_x + 0.1}] [expr {$via_y + 0.15}]
        via_pad via1 $gate_x $via_y
        lappend block(pads) [list $gate $gate_x $via_y up $index]
    }
    set x [expr {$x - $gap}]
    tap $type $bulk 0 $y $height
    set x [tap $type $bulk [expr {$x + $gap}] $y $height]
    if {$type eq "p"} {
        paint_box nwell -0.31 [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + $height + 0.31}]
    }
    set block(row_$index) [list $y [expr {$y + $height}] $x]
    return [expr {$y + $height}]
}

# An explicit order of a channel side runs from the row outward. Each entry is a net, a list of
# nets that share a track, or {} for a free track; nets the order leaves out go outermost.
# A net in block(shared), or in block(shared_INDEX) for the channel under that row, that the row
# below has on its upper side takes that track. Nets in
# block(level_INDEX_SIDE) have their track on the row's own vias, with no straps.
proc channel_order {index side nets} {
    global block
    set order {}
    foreach entry $block(order_${index}_$side) {
        set group [lmap net $entry {if {$net in $nets} {set net} else continue}]
        if {$entry eq ""} {lappend order {}} elseif {[llength $group]} {lappend order $group}
    }
    foreach net $nets {
        if {$net ni [concat {*}$block(order_${index}_$side)]} {lappend order [list $net]}
    }
    return [expr {$side eq "down" ? [lreverse $order] : $order}]
}

# rows and their channels, bottom up
proc place_rows {} {
    global block pitch_track
    set pitch [expr {[info exists block(pitch)] ? $block(pitch) : $pitch_track}]
    set y 0
    for {set index 0} {$index < [llength $block(rows)]} {incr index} {
        foreach side {down up} {
            set nets [channel_nets $index $side]
            if {[info exists block(level_${index}_$side)]} {
                set nets [lmap net $nets {if {$net in $block(level_${index}_$side)} continue else {set net}}]
            }

            if {[info exists block(order_${index}_$side)]} {
                set nets [channel_order $index $side $nets]
            } else {
                # quiet nets next to the row, the first named nearest, a free track away from the rest
                set quiet {}
                foreach net $block(quiet) {
                    set at [lsearch -exact $nets $net]
                    if {$at >= 0} {lappend quiet $net; set nets [lreplace $nets $at $at]}
                }
                if {[info exists block(quiet_apart)]} {
                    # Each quiet net a free track from the next. On the upper side of a row whose
                    # devices are all flipped they go farthest instead, next to what lies beyond,
                    # so their columns cross no other track.
                    set spaced {}
                    foreach net $quiet {lappend spaced $net {}}
                    set devices [lindex $block(rows) $index 2]
                    set flipped [expr {[llength $devices] > 0}]
                    foreach device $devices {if {"flip" ni [lindex $device 8]} {set flipped 0}}
                    set far [expr {$flipped && $side eq "up"}]
                    if {$side eq "down" || $far} {set nets [concat $nets [lreverse $spaced]]} else {set nets [concat $spaced $nets]}
                } elseif {[llength $quiet] && [llength $nets]} {
                    if {$side eq "down"} {set nets [concat $nets {{}} [lreverse $quiet]]} else {set nets [concat $quiet {{}} $nets]}
                } else {
                    set nets [concat $quiet $nets]
                }
            }
            if {$side eq "up"} {
                set y [expr {[place_row $index [expr {$y + 0.5}]] + 0.9}]
                lassign $block(row_$index) bottom top
                foreach {level at} [list down [expr {$bottom - 0.3}] up [expr {$top + 0.3}]] {
                    if {![info exists block(level_${index}_$level)]} continue
                    foreach net $block(level_${index}_$level) {set block(track_${index}_${level}_$net) $at}
                }
            }
            foreach group $nets {
                if {$group eq ""} {set group {{}}}
                set placed 0
                foreach net $group {
                    set below [expr {$index - 1}]
                    set shared [expr {[info exists block(shared_$index)] ? $block(shared_$index) : $block(shared)}]
                    if {$side eq "down" && $net in $shared && [info exists block(track_${below}_up_$net)]} {
                        set block(track_${index}_${side}_$net) $block(track_${below}_up_$net)
                        continue
                    }
                    set block(track_${index}_${side}_$net) [expr {$y + 0.3}]
                    set placed 1
                }
                if {$placed || $group eq "{}"} {set y [expr {$y + $pitch}]}
            }
            set y [expr {$y + 0.4}]
        }
    }
    set block(top) $y
}

# a metal4 column for every net in more than one channel, near the middle of its pads, with an
# empty slot either side of a spaced net
proc assign_columns {} {
    global block pitch_column
    set taken {}
    foreach {net x y} $block(columns_fixed) {
        set block(column_$net) $x
        lappend taken $x [expr {$net in $block(spaced)}]
    }
    set nets {}
    foreach pad $block(pads) {
        lassign $pad net x y side index
        lappend block(pads_$net) $x
        dict lappend channels $net $block(track_${index}_${side}_$net)
    }
    set order [concat [lmap net $block(spaced) {if {[dict exists $channels $net]} {set net} else continue}] \
        [lmap net [dict keys $channels] {if {$net ni $block(spaced)} {set net} else continue}]]
    foreach net $order {
        set list [dict get $channels $net]
        if {[info exists block(column_$net)]} continue
        if {[llength [lsort -unique $list]] < 2} continue
        set spaced [expr {$net in $block(spaced)}]
        set xs $block(pads_$net)
        set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set slot [expr {round($middle / $pitch_column)}]
        for {set step 0} {1} {incr step} {
            foreach candidate [list [expr {$slot + $step}] [expr {$slot - $step}]] {
                set x [expr {$candidate * $pitch_column}]
                set free 1
                foreach {other lonely} $taken {
                    set clear [expr {($spaced || $lonely ? 2 : 1) * $pitch_column - 1e-6}]
                    if {abs($other - $x) < $clear} {set free 0}
                }
                if {$free && $x > 0.3} break
                set free 0
            }
            if {$free} break
        }
        set block(column_$net) $x
        lappend taken $x $spaced
    }
}

proc draw_wiring {} {
    global block
    set spans {}
    set straps {}
    set vias {}
    foreach pad $block(pads) {
        lassign $pad net x y side index
        set track $block(track_${index}_${side}_$net)
        set low [expr {min($y, $track) - 0.15}]
        set high [expr {max($y, $track) + 0.15}]
        foreach {other other_x other_low other_high} $straps {
            if {$other ne $net && abs($other_x - $x) < 0.41 && $low < $other_high + 0.21 && $high > $other_low - 0.21} {
                error "straps of $net and $other meet near x = $x, y = $track"
            }
        }
        lappend straps $net $x $low $high
        paint_box m2 [expr {$x - 0.1}] [expr {min($y, $track) - 0.1}] [expr {$x + 0.1}] [expr {max($y, $track) + 0.1}]
        # a via stack on a track at the pad still needs the metal2 area
        if {abs($y - $track) < 0.2} {paint_box m2 [expr {$x - 0.1}] [expr {$y - 0.37}] [expr {$x + 0.1}] [expr {$y + 0.37}]}

        # a via too close to one of the same net on the track is left out and bridged to it
        set near {}
        if {[dict exists $vias "$net $track"]} {
            foreach other_x [dict get $vias "$net $track"] {if {abs($other_x - $x) < 0.42} {set near $other_x}}
        }
        if {$near eq ""} {
            via_pad via2 $x $track
            dict lappend vias "$net $track" $x
        } else {
            paint_box m2 [expr {min($x, $near) - 0.1}] [expr {$track - 0.15}] [expr {max($x, $near) + 0.1}] [expr {$track + 0.15}]
        }
        dict lappend spans "$net $track" $x
    }
    set column_ends {}
    set segments {}
    dict for {key xs} $spans {
        lassign $key net track
        if {[info exists block(column_$net)]} {
            set column $block(column_$net)
            lappend xs $column
            via_pad via3 $column $track
            dict lappend column_ends $net $track
        }
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $left + 0.8)}]
        if {[dict exists $segments $track]} {
            foreach {other from to} [dict get $segments $track] {
                if {$other ne $net && $left < $to + 0.3 && $right > $from - 0.3} {
                    error "$net ($left $right) and $other ($from $to) overlap on the track at $track"
                }
            }
        }
        dict lappend segments $track $net $left $right
        paint_box m3 $left [expr {$track - 0.1}] $right [expr {$track + 0.1}]
        if {![info exists block(label_$net)]} {set block(label_$net) [list [lindex $xs 0] $track]}
    }
    foreach {net x y} $block(columns_fixed) {dict lappend column_ends $net $y}
    dict for {net ys} $column_ends {
        set x $block(column_$net)
        paint_box m4 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
            [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }
}

proc label_ports {ports} {
    global block
    set index 0
    foreach net $ports {
        lassign $block(label_$net) x y
        box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
        label $net c metal3
        port make [incr index]
    }
}

# a capacitor above the rows, its plates reached by metal4 columns from below
proc capacitor {name x size top bottom {y ""}} {
    global block
    if {$y eq ""} {set y [expr {$block(top) + 1.0}]}
    set pads [mim_capacitor $name $x $y $size $top $bottom]
    dict for {net point} $pads {lappend block(columns_fixed) $net {*}$point}
}

# the sampling and integrating capacitors above the rows
proc capacitor_bank {x} {
    global block
    set pads [capacitor_array $x [expr {$block(top) + 3.3}]]
    dict for {net point} $pads {lappend block(columns_fixed) $net {*}$point}
}

proc block_end {ports} {
    global block
    assign_columns
    draw_wiring
    label_ports $ports
    select top cell
    save $block(name)
    writeall force
    gds write $block(name).gds
}

# amplifier
block_begin pledith_amplifier
row n VSS {
    {xm1n sg13_lv_nmos 0.48 0.5 1 pmirror IN VSS}
    {xmnc sg13_lv_nmos 1.52 0.25 1 nmirror nmirror ndiode}
    {xmno sg13_lv_nmos 1.49 0.35 1 first nmirror nout}
    {xmnd sg13_lv_nmos 0.53 0.35 1 ndiode nmirror VSS}
    {xmnm sg13_lv_nmos 0.37 0.35 1 nout nmirror VSS}
    {xm2n sg13_lv_nmos 1.83 0.35 1 outn first VSS}
    {xm2nt sg13_lv_nmos 5.49 0.2 3 OUT first outn}
}
row p VDD {
    {xm1p sg13_lv_pmos 0.95 0.5 1 nmirror IN VDD}
    {xmpc sg13_lv_pmos 1.52 0.25 1 pmirror pmirror pdiode}
    {xmpo sg13_lv_pmos 0.74 0.35 1 first pmirror pout}
    {xmpd sg13_lv_pmos 0.76 0.35 1 pdiode pmirror VDD}
    {xmpm sg13_lv_pmos 0.27 0.35 1 pout pmirror VDD}
    {xm2p sg13_lv_pmos 6 0.35 3 outp first VDD}
    {xm2pt sg13_lv_pmos 18 0.2 6 OUT first outp}
}
# the 14.6 kohm miller zero, 28 um of rppd in four segments, in the top row under the capacitor,
# which keeps comp short
row r VSS {xrz 0.5 7 4 first comp}
place_rows
capacitor xcc 6 5.3 OUT comp
block_end {IN OUT VDD VSS}

# switched capacitors
block_begin pledith_switched_caps
# Wiring from OUT to X is reset with the auto-zero switch every phase 1 and takes its share of
# the state each phase 2, so it leaks the integrator like a lower pole. X keeps its distance.
# Every femtofarad on a boosted gate or boost node is charge shared with its bootstrap
# capacitor, which costs the switch its overdrive at ss_1v08_m20c, so those keep theirs too, and
# so does F, which floats in phase 1 while the transfer switch's base falls.
set block(quiet) {X F plate autozero_gate transfer_gate autozero_boost transfer_boost OUT}
set block(spaced) [concat $block(quiet) {P1 P1B P1D P1DB P2 P2B}]
set block(quiet_apart) 1

# the bootstrap devices below, the switches of the plate, X and F in the two top rows, which
# are flipped to face the capacitor array above them
row p VDD {
    {xmautozero_park sg13_lv_pmos 0.3 0.13 1 autozero_hold P1 VDD {at 6}}
    {xmtransfer_park sg13_lv_pmos 0.3 0.13 1 transfer_hold P2 VDD}
}
row n VSS {
    {xmautozero_reset sg13_lv_nmos 0.3 0.13 1 autozero_base P2 VSS}
    {xmautozero_release sg13_lv_nmos 0.15 0.13 1 autozero_hold P1 autozero_base}
    {xmautozero_off sg13_lv_nmos 0.3 0.13 1 autozero_mid P1B VSS}
    {xmautozero_guard sg13_lv_nmos 0.3 0.13 1 autozero_gate VDD autozero_mid}
    {xmautozero_follow sg13_lv_nmos 0.3 0.13 1 autozero_base autozero_gate OUT}
    {xmtransfer_follow sg13_lv_nmos 0.3 0.13 1 transfer_base transfer_gate OUT}
    {xmtransfer_guard sg13_lv_nmos 0.3 0.13 1 transfer_gate VDD transfer_mid}
    {xmtransfer_off sg13_lv_nmos 0.3 0.13 1 transfer_mid P2B VSS}
    {xmtransfer_release sg13_lv_nmos 0.15 0.13 1 transfer_hold P2 transfer_base}
    {xmtransfer_reset sg13_lv_nmos 0.3 0.13 1 transfer_base P1 VSS}
}
# the bootstrap devices sit in wells on their boost nodes
row p autozero_boost {
    {xmautozero_charge sg13_lv_pmos 0.3 0.13 1 autozero_boost autozero_gate VDD {at 8}}
    {xmautozero_lift sg13_lv_pmos 0.3 0.13 1 autozero_gate autozero_hold autozero_boost}
}
row p transfer_boost {
    {xmtransfer_lift sg13_lv_pmos 0.3 0.13 1 transfer_gate transfer_hold transfer_boost {at 13}}
    {xmtransfer_charge sg13_lv_pmos 0.3 0.13 1 transfer_boost transfer_gate VDD}
}
row p VDD {
    {xmhigh sg13_lv_pmos 1 0.13 1 plate FB_HIGH_B VDD {flip at 4}}
    {xmsample_p sg13_lv_pmos 2 0.13 1 plate P1DB VSAMPLE {flip}}
}
row n VSS {
    {xmlow sg13_lv_nmos 0.5 0.13 1 VSS FB_LOW plate {flip at 4}}
    {xmsample_n sg13_lv_nmos 1 0.13 1 plate P1D VSAMPLE {flip}}
    {xmautozero sg13_lv_nmos 0.45 0.13 1 OUT autozero_gate X {flip}}
    {xmtransfer sg13_lv_nmos 0.8 0.13 1 F transfer_gate OUT {flip}}
}
place_rows
capacitor_bank -7

# bootstrap capacitors beside their rows, at either side
set right [lindex $block(row_1) 2]
capacitor xcb_autozero -11 7.5 autozero_boost autozero_base [expr {[lindex $block(row_2) 0] + 1.0}]
capacitor xcb_transfer [expr {$right + 1.5}] 7.5 transfer_boost transfer_base [expr {[lindex $block(row_3) 0] + 1.0}]
block_end {VSAMPLE X OUT F FB_HIGH_B FB_LOW P1 P1B P1D P1DB P2 P2B VDD VSS}

# comparator
block_begin pledith_comparator
# The first stage faces its output across one channel: its n units below with their
# diffusions strapped up, its p units above with theirs strapped down. first and third run on
# the vias of both rows, IN and second on the vias of the other sides, all without straps.
# The rail bias diodes, the load rail followers and their feeds stand next to the rails.
set block(spaced) {IN first second}
set block(gap_n) 0.3
set block(gap_p) 0.38
set block(pitch) 0.65
set block(shared) {}
set block(shared_6) {rail_bias_n load_low up_inverted down_enabled}
set block(shared_7) {VSS VDD}
set block(shared_8) {rail_bias_p load_high up_inverted down_inverted down_enabled}
set block(shared_9) {rail_bias_p load_high_gate}
# An even finger count is drawn source outside, as the schematic's junction areas have it.
row n VSS {
    {xbias_resistor sg13_lv_nmos 0.15 7.7 1 bias_source VDD VSS}
    {xbias_wide sg13_lv_nmos 16 0.5 16 bias_source bias_n bias_p}
    {xbias_diode sg13_lv_nmos 2 0.5 2 VSS bias_n bias_n}
    {xstart_sense sg13_lv_nmos 4 0.5 1 startup bias_n VSS}
    {xstart_kick sg13_lv_nmos 0.15 0.13 1 bias_p startup VSS}
}
row p VDD {
    {xbias_mirror sg13_lv_pmos 1 2 2 VDD bias_p bias_n}
    {xbias_load sg13_lv_pmos 1 2 2 VDD bias_p bias_p}
    {xmiddle_high sg13_lv_pmos 0.5 0.5 1 middle middle VDD}
}
row p VDD {
    {xstart_pullup sg13_lv_pmos 0.15 40 1 startup VSS VDD}
}
row p middle {
    {xmiddle_low sg13_lv_pmos 0.5 0.5 1 VSS VSS middle}
}

# feed of the lower rail bias, the low load rail's local diode and feed
row p VDD {
    {xrail_bias_feed_n sg13_lv_pmos 1 2 2 VDD bias_p rail_bias_n {flip at 2}}
    {xload_bias_diode_p sg13_lv_pmos 0.3 0.3 1 load_bias_p load_bias_p VDD {diode at 33}}
    {xload_low_feed sg13_lv_pmos 1.2 0.3 4 VDD load_bias_p load_low_gate {flip at 36}}
}

# lower rail bias, dither control and the low load rail, diffusions up under the first stage
row n VSS {
    {xrail_bias_diode_n sg13_lv_nmos 0.6 0.3 2 VSS rail_bias_n rail_bias_n {flip at 3}}
    {xload_bias_sink sg13_lv_nmos 0.3 0.3 1 load_bias_p rail_bias_n VSS {at 33}}
    {xload_low_sink sg13_lv_nmos 1 0.5 1 load_low load_low_gate VSS {flip at 37}}
    {xload_low_follower sg13_lv_nmos 0.45 0.25 3 load_low_gate middle load_low flip}
    {xup_invert sg13_lv_nmos 0.15 0.13 1 up_inverted DITHER_UP VSS {flip at 44}}
    {xdown_invert sg13_lv_nmos 0.15 0.13 1 down_inverted DITHER_DOWN VSS flip}
    {xdown_enable sg13_lv_nmos 0.15 0.13 1 down_enabled down_inverted VSS flip}
}

# first stage, its dither legs interleaved with the input units, then the load, the second
# stage and the inverters
row n VSS {
    {xrail_sink sg13_lv_nmos 2.4 0.3 8 VSS rail_bias_n rail_low flip}
    {xrail_low_follower sg13_lv_nmos 1.7 0.5 2 rail_low middle VDD flip}
    {xup_source_park sg13_lv_nmos 0.15 0.13 1 up_source up_inverted VSS {flip at 9.6}}
    {xdown_source_switch sg13_lv_nmos 0.3 0.13 1 rail_low down_enabled down_source flip}
    {tap}
    {xfirst_n_1 sg13_lv_nmos 0.6 1.2 1 first IN rail_low {flip at 20.66}}
    {xdown_leg_1 sg13_lv_nmos 0.53 1.2 1 down_middle IN down_source flip}
    {xfirst_n_2 sg13_lv_nmos 0.6 1.2 1 first IN rail_low flip}
    {xfirst_n_3 sg13_lv_nmos 0.6 1.2 1 first IN rail_low flip}
    {xdown_leg_2 sg13_lv_nmos 0.53 1.2 1 down_drain IN down_middle flip}
    {xfirst_n_4 sg13_lv_nmos 0.6 1.2 1 first IN rail_low flip}
    {xdown_drain_switch_n sg13_lv_nmos 0.3 0.13 1 first down_enabled down_drain flip}
    {xup_drain_switch_n sg13_lv_nmos 0.3 0.13 1 first DITHER_UP up_drain flip}
    {xup_drain_park sg13_lv_nmos 0.15 0.13 1 up_drain up_inverted VSS flip}
    {tap}
    {xload_n sg13_lv_nmos 0.15 0.25 1 first first load_low {diode at 40.2}}
    {xsecond_n sg13_lv_nmos 0.45 0.25 3 second first load_low}
    {xthird_n sg13_lv_nmos 0.15 0.2 1 third second VSS flip}
    {xout_n sg13_lv_nmos 0.3 0.13 1 OUT third VSS}
}
row p VDD {
    {xrail_high_follower sg13_lv_pmos 8 0.5 8 rail_high middle VSS}
    {xrail_source sg13_lv_pmos 2.4 0.3 8 VDD rail_bias_p rail_high}
    {xdown_source_park sg13_lv_pmos 0.3 0.13 1 down_source down_enabled VDD}
    {xup_source_switch sg13_lv_pmos 0.3 0.13 1 rail_high up_inverted up_source}
    {tap}
    {xfirst_p_1 sg13_lv_pmos 0.8 0.5 1 first IN rail_high}
    {xup_leg_1 sg13_lv_pmos 0.7 0.5 1 up_middle IN up_source}
    {xfirst_p_2 sg13_lv_pmos 0.8 0.5 1 first IN rail_high}
    {xfirst_p_3 sg13_lv_pmos 0.8 0.5 1 first IN rail_high}
    {xup_leg_2 sg13_lv_pmos 0.7 0.5 1 up_drain IN up_middle}
    {xfirst_p_4 sg13_lv_pmos 0.8 0.5 1 first IN rail_high}
    {xup_drain_switch_p sg13_lv_pmos 0.3 0.13 1 first up_inverted up_drain}
    {xdown_drain_switch_p sg13_lv_pmos 0.3 0.13 1 first down_inverted down_drain}
    {xdown_drain_park sg13_lv_pmos 0.3 0.13 1 down_drain down_enabled VDD}
    {tap}
    {xload_p sg13_lv_pmos 0.3 0.25 1 first first load_high {flip diode}}
    {xsecond_p sg13_lv_pmos 0.9 0.25 3 second first load_high flip}
    {xthird_p sg13_lv_pmos 0.3 0.2 1 third second VDD}
    {xout_p sg13_lv_pmos 0.6 0.13 1 OUT third VDD flip}
}

# upper rail bias, dither control and the high load rail, diffusions down over the first stage
row p VDD {
    {xrail_bias_diode_p sg13_lv_pmos 0.6 0.3 2 VDD rail_bias_p rail_bias_p {at 10}}
    {xload_bias_source sg13_lv_pmos 0.3 0.3 1 load_bias_n rail_bias_p VDD {flip at 33}}
    {xload_high_source sg13_lv_pmos 2 0.5 1 load_high load_high_gate VDD {at 37}}
    {xload_high_follower sg13_lv_pmos 0.9 0.25 3 load_high_gate middle load_high}
    {xup_invert_p sg13_lv_pmos 0.3 0.13 1 up_inverted DITHER_UP VDD {at 44}}
    {xdown_invert_p sg13_lv_pmos 0.3 0.13 1 down_inverted DITHER_DOWN VDD}
    {xdown_enable_p sg13_lv_pmos 0.3 0.13 1 down_enabled down_inverted VDD}
}

# feed of the upper rail bias, the high load rail's local diode and feed
row n VSS {
    {xrail_bias_feed_p sg13_lv_nmos 2 0.5 2 VSS bias_n rail_bias_p {at 10}}
    {xload_bias_diode_n sg13_lv_nmos 0.3 0.3 1 load_bias_n load_bias_n VSS {flip diode at 33}}
    {xload_high_feed sg13_lv_nmos 1.2 0.3 4 VSS load_bias_n load_high_gate {at 36}}
}

# the channel under the first stage: IN on the vias, then VSS
set block(order_5_up) {{down_inverted load_low_gate} VSS {rail_bias_n load_low} up_inverted down_enabled}
set block(level_6_down) {IN second}
set block(order_6_down) {VSS {middle OUT}}
# the channel between the stages, first and third on the vias of both rows
set block(level_6_up) {first third}
set block(order_6_up) {rail_low {down_source down_drain} {up_source down_middle up_drain} VDD VSS}
set block(level_7_down) {first third}
set block(order_7_down) {rail_high {up_source up_drain} {down_source up_middle down_drain}}
# the channel over the first stage: IN on the vias, then VDD
set block(level_7_up) {IN second}
set block(order_7_up) {VDD {middle OUT} {rail_bias_p load_high} up_inverted down_inverted down_enabled}
place_rows
capacitor xmiddle_cap 0 6 middle VSS
# VDD's column stands over the left taps, so its short tracks in the channels stay short. The
# dither controls cross beyond the output stages, more than 8 um from bias_n, whose capacitor
# keeps any charge coupled into it for several clocks. second crosses right of the first tracks.
lappend block(columns_fixed) VDD 0.31 $block(track_1_down_VDD)
foreach {net x} {second 44.4 down_enabled 49.8 up_inverted 51.0 DITHER_UP 52.2 DITHER_DOWN 53.4 down_inverted 54.6} {
    set key [lindex [array names block track_*_$net] 0]
    lappend block(columns_fixed) $net $x $block($key)
}
block_end {IN OUT DITHER_UP DITHER_DOWN VDD VSS}

quit -noprompt
