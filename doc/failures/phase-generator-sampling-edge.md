# Phase generator: sampling switch closing kicked F past the rails

When the sampling switch closes, the plate of Cs steps from the rail that the feedback switch held to VSAMPLE. With a fast P1D edge, the step reached X faster than the auto-zero loop could follow, and F, which floats in phase 1, followed X. At 90 % of full scale after a phase 2 on VSS, F rose above VDD in transients at every corner, and at 10 % it dipped below VSS at ss_1v08_m20c. The swing when the auto-zero switch closes was inside the rails.

The closing edges are now slow: the P1D pull-up is a 0.3 µm by 1 µm PMOS and the P1DB pull-down a 0.3 µm by 1 µm NMOS, while the opening edges keep their short-channel devices. The plate then moves at a rate that the amplifier follows, and X and F stay inside the rails at the three corners. The margin is smallest at ss_1v08_m20c at 90 % of full scale, where F comes closest to VDD. The slower edge shortens the settling time in phase 1 by a fraction of a nanosecond.
