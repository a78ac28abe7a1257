# Phase generator: sampling switch too close behind the auto-zero switch

P1D was taken from P1B through a single inverter. At the end of phase 1 the sampling switch therefore opened while the boosted gate of the auto-zero switch was still falling, so part of the sampling switch's charge, which depends on VSAMPLE, reached X before X was isolated. The charge left on X then changed with the input. At the start of phase 1 the sampling switch closed before the feedback switches, which are now held into phase 1, had let go of the plate.

P1D is now taken from P1B through a 1.6 µm long-channel inverter and a predriver, so it lags P1 on both edges. The sampling switch opens after the auto-zero switch is fully off, and closes after the auto-zero switch is on and the feedback switches are off.
