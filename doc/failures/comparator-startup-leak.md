# Comparator: start-up device left partly on

In the first sizing of the start-up circuit, the sense device that pulls the start-up node to ground once bias current flows was too weak against its long pmos pull-up. The start-up node settled well above ground, so the kick device stayed in weak inversion and added current to the bias branch, most at the fast corner.

The sense device was widened to 4 µm and the pull-up lengthened to 40 µm. The start-up node now sits near ground at every corner, and the supply-ramp run of the comparator bench shows the bias starting at all three corners.
