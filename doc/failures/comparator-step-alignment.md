# Comparator: dither step spread by a misaligned second stage

With a plain inverter as the second stage, its trip point and the balance point of the first-stage load moved apart by several tens of millivolts between corners. At the threshold the input pair then carried very unequal currents, and the step followed the device that was closer to moderate inversion. The step at ff_1v32_85c came out too large for the mismatch margin.

The second stage is now three copies of the load units on the load rails, so it trips where the load is balanced and the input pair carries equal currents at the threshold at every corner. The load rail followers are built from the same units as the load, so the load current is a fixed fraction of the feed current whatever the corner.
