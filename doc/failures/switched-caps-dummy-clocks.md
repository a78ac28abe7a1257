# Switched capacitors: dummies clocked with the main switch's complement

The auto-zero dummy was clocked by P1B and the transfer dummy by P2B, which rise one inverter after the main switch's clock falls. The boosted main gate falls more slowly, most of all at ss_1v08_m20c, so each dummy turned on while its main switch still conducted and drew part of its channel charge from OUT instead of from X or F. The cancellation therefore changed with corner, and the charge left on X ran far more negative at ss than at tt.

A dummy on a floating node cancels the same charge whenever it switches, as long as the node floats. The auto-zero dummy is now clocked by P1DB and turns on at P1D falling, after the auto-zero switch is off. It turns off at P1D rising, while the auto-zero loop absorbs its charge. The transfer dummy is clocked by P1D and turns on after the transfer switch is off, and lets go at P1D falling, after the auto-zero switch has opened and F no longer matters until the next transfer. With the dummies on these clocks, their widths were trimmed to 0.59 µm and 0.57 µm.
