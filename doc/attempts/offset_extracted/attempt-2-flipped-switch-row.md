# Offset on the drawn block, attempt 2: X and F switches facing the array

Part of the attempts at the offset on the drawn switched capacitors (README.md in this folder). Rows: offset_every_corner and residual_offset.

The auto-zero and transfer switches were moved alone into a top row whose sources and drains face the capacitor array, so that X and F reach their pads without crossing another net's track, and the guard devices whose drains are the boosted gates went to a lower row. X to the auto-zero gate fell from 0.095 fF to 0.009 fF once single fingers were drawn without the generator's gate bar, but the offset at tt_1v20_27c stayed at -9.8 to -7.1 mV. What-if runs on that netlist at tt: without the X and F couplings to OUT the pole rose from 0.992 to 0.998 and the offset did not move; without every capacitor of the bootstrap nodes, without X or F to VSS, or without X to F and the plate, it did not move either; without every wiring capacitor it was -1.63 to +0.44 mV. Removing only the 1.96 fF between the plate of Cs and P1 gave +0.77 to +2.49 mV, so that coupling, which runs while the plate settles through the sampling switch at the end of phase 1, was the largest single term.
