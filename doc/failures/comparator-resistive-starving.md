# Comparator: resistive starving too slow

The first stage was first starved by a long pmos header and a long nmos footer with their gates at the opposite rails, so that they acted as resistors in the sources of the input devices. Enough resistance to hold the input devices in weak inversion at ff_1v32_85c cut the stage transconductance to roughly one over that resistance, about ten times below the bare gm, which made decisions on small overdrives far too slow. The starving current also followed the difference between VDD/2 and a gate voltage, which changes strongly between the slow and fast corners.

The stage now runs from two rails held by source followers whose gates sit at a mid-rail divider, fed by mirrors of a weak-inversion beta multiplier through local diodes. The followers set the current density of the input devices at the threshold, their low output resistance keeps most of the gm, and the bias current varies far less over the corners.
