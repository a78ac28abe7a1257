# Comparator layout: fingers drawn at the minimum width

The first drawn comparator had every two-finger device of 1 µm total width (xbias_mirror, xbias_load, xrail_bias_feed_n, xload_low_feed) drawn with 0.15 µm fingers. The layout script passed `expr {$w / $nf}` to the generator, and with a width written as an integer Tcl divides as integers, so 1 / 2 gave 0 and the generator raised it to its minimum. It showed up as M1.b errors at those devices' contacts in `signoff run signoff/pledith_comparator.toml --only drc,lvs`. LVS did not name it, because the missing capacitor already left the match open.

Fix: the finger width is computed as `double($w) / $nf`, so a width can be written either way. The amplifier and switched-capacitor rows, whose widths were all written with a decimal point, are drawn as before.
