# Attempts at the offset on the drawn switched capacitors

On the schematic, with its estimated wire loads, the integrator's input-referred offset after auto-zero was held within ±2.5 mV at every corner (offset_every_corner, -1.72 to +1.96 mV) and over 30 mismatch samples at tt_1v20_27c (residual_offset, -2.04 to +1.39 mV). Both rows hold a balance of charges on the floating nodes: the channel charge that the auto-zero switch leaves on X, the charge that the transfer switch leaves on F, and the charge that the sampling switch leaves on the plate of Cs between P1D falling and P2 rising. On the drawn block every one of these nodes carries several times the wiring the schematic estimated (X about 10 fF, F about 10 fF, the plate 9 to 21 fF, each boosted gate 5 to 14 fF, against 0.5 to 1.5 fF), and couplings of a fraction of a femtofarad to a clock or a boosted gate move the offset by several millivolts (1 fF swung 1.2 V against Cs of 20 fF is 60 mV).

Every figure below is from `signoff sim signoff/pledith.toml integrator --corner NAME --samples 0` on the extracted amplifier and switched capacitors (the comparator, flip-flop, phase generator and input select on their schematics), at the commit each attempt names. The what-if runs took the extracted netlist of `signoff extract signoff/pledith_switched_caps.toml pledith_switched_caps`, removed the named capacitors, and ran the same bench through a scratch configuration with `netlist` for that cell. The offsets are the three inputs at 10, 50 and 90 % of full scale.

| Attempt | Commit | tt_1v20_27c | ss_1v08_m20c | ff_1v32_85c |
|---|---|---|---|---|
| schematic, CI run of c79b67d | | -1.72 to +1.96 over the three corners | | |
| 1, first drawn block, quiet X, F and boosted nodes | 1ae62b2 | -0.53 to -0.08 | switches bench only: fit residual 10.5 mV, no settled loop | not run |
| 1 with bootstrap capacitors of 7.5 um | 1ae62b2 changed | -9.42 to -6.28 | -28.04 to -7.00 | not run |
| 2, X and F switches in a flipped row under the array | ff589fc | -9.79 to -7.05 | not run | not run |
| 3, plate switches beside them, clocks spaced | 337c753 | +9.85 to +10.42 | fit residual 12.3 mV, no settled loop | +14.38 to +15.87 |
| 3 with bootstrap capacitors of 7.5 um | 337c753 changed | +14.01 to +15.17 | -1.70 to +6.55 | +18.27 to +20.25 |
| 4, transfer switch 1.0 um | 1ce303e at 1.0 um | -4.54 to -2.78 | -15.30 to -11.42 | -2.14 to -0.21 |
| 4, transfer switch 0.8 um (kept) | 1ce303e | +1.61 to +3.65 | -8.53 to -4.29 | +6.09 to +7.95 |

The rows stay pending with the figures of the CI run. The files of this folder give each attempt.
