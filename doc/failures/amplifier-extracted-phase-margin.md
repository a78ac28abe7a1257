# Amplifier phase margin on the extracted core

With the amplifier and the switched capacitors drawn and extracted, the amplifier bench (`signoff sim signoff/pledith.toml amplifier --corner NAME --samples 0` at commit 0a5bb6d) gave a least phase margin of 40.6 deg at tt_1v20_27c, 43.7 deg at ss_1v08_m20c and 39.0 deg at ff_1v32_85c, against 56.2, 59.8 and 54.3 deg on the schematic, in the auto-zero loop. With only the amplifier extracted the least margins were 47.6, 54.8 and 45.1 deg, and with only the switched capacitors extracted 49.4, 50.3 and 48.2 deg, so both blocks' wiring takes its part: the drawn OUT carries about 8 fF in the switched capacitors, and the mirror nodes and the first stage's output 2 to 3 fF each in the amplifier, against 1.1 to 1.5 fF estimated.

The Miller capacitor was raised from 4.6 um to 5.2 um square and the zero resistor lowered from 20 kohm to 16 kohm (32 um of rppd), in the schematic and the layout together. The least margins are then 51.6, 51.0 and 51.2 deg. Other pairs run: 5.2 um with 20 kohm gave 49.4, 53.6 and 46.5 deg; 5.6 um with 20 kohm gave 54.7, 59.6 and 50.9 deg but a transfer time constant of 2.48 ns at ss; 4.6 um with 26 kohm gave 34.5, 44.9 and 30.9 deg. The transfer loop's closed-loop time constant at ss_1v08_m20c was 2.34 ns with those values, above the plan's 2 ns, which no row holds; the slow corner's settling is part of the clocked-memory and offset records. Those values held only at the three corners of the configuration and were changed again (design failure note 'Amplifier phase margin at the crossings of supply and temperature').
