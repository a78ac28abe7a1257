# Offset on the drawn block, attempt 4: the transfer switch as the balance

Part of the attempts at the offset on the drawn switched capacitors (README.md in this folder). Rows: offset_every_corner and residual_offset.

The transfer switch's width sets the charge it leaves on F against the charge the auto-zero switch leaves on X, and on the schematic it was 0.55 um. On the block of attempt 3 with 7.5 um bootstrap capacitors and OUT quiet, 1.0 um gave -4.5 to -2.8 mV at tt_1v20_27c, -15.3 to -11.4 mV at ss_1v08_m20c and -2.1 to -0.2 mV at ff_1v32_85c, and 0.8 um gave +1.6 to +3.6, -8.5 to -4.3 and +6.1 to +8.0 mV. The width moves every corner by about the same amount, about 33 mV per micrometre, while the offset at ss stays about 15 mV below that at ff and spreads 4 to 7 mV over the three inputs, because the integrator at ss still settles only to about 1.2 mV of fit residual. No width holds all three corners within 2.5 mV. The block keeps 0.8 um, which has the smallest worst offset of the widths run. The next step belongs in the bootstrap at ss_1v08_m20c (a boost that does not depend on the wiring it shares) rather than in the balance.
