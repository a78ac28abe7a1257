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
