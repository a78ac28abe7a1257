# Attempts at amplifier_phase_margin

The row asks for at least 45° in both loops of the integrator: phase 1, with the amplifier in unity gain through the real auto-zero switch and Cs and the floating Ci at X, and phase 2, with Ci feedback through the real transfer switch, the plate of Cs on VSS and the comparator on F. The amplifier bench prints phase_margin_deg once for each loop, with the crossover (autozero_unity_gain_mhz, transfer_unity_gain_mhz), the time constant 1/(2π f) at the crossover (autozero_tau_ns, transfer_tau_ns) and the gain margin.

The loop is cut at the amplifier input by 1 MH, which keeps the dc operating point, and driven through 1 F. A second amplifier on X restores the input load that the cut removes, and the loop gain is −v(X)/v(IN). A double-injection version of the bench (Middlebrook's method) agreed with it in a hand run at tt_1v20_27c. Each bootstrap capacitor is held through 10 MΩ at the voltage that a transient of the same corner measures late in its phase, since an operating point cannot find that charge.

The closed-loop time constant of phase 2 must also stay below 2 ns at every corner, which makes ss_1v08_m20c the binding corner for speed and ff_1v32_85c the binding corner for margin. The comparator on F is a heavy load on OUT in phase 2, because near its threshold its first stage multiplies its gate capacitance.

## Attempt 1

The circuit of attempt 1 in the dc gain record, with auto-zero and transfer switches 0.3 µm wide. The bootstrap capacitors were held through 1 GΩ.

| Corner | phase_margin_deg, phase 1 | phase_margin_deg, phase 2 | transfer_tau_ns | Command |
|---|---|---|---|---|
| tt_1v20_27c | 53.49 | 58.31 | 1.06 | `signoff sim signoff/pledith.toml amplifier --corner tt_1v20_27c` |
| ff_1v32_85c | 44.67 | 48.78 | 1.11 | `signoff sim signoff/pledith.toml amplifier --corner ff_1v32_85c` |
| ss_1v08_m20c | no value | no value | | `signoff sim signoff/pledith.toml amplifier --corner ss_1v08_m20c` |

Phase 1 missed the row at ff_1v32_85c. At ss_1v08_m20c the operating point failed, so the loop gain was not measured. Later hand runs showed that at ff the 1 GΩ hold could not keep the bootstrap charged against the keeper's leakage, so the ff figures of this attempt were taken with switches far from their real on-resistance.

## Attempt 2

Output inverter 30 % wider, stage 1 5 % narrower, the Miller zero resistor raised from 15 kΩ to 20 kΩ and the capacitor lowered from 39 fF to 33 fF, and auto-zero and transfer switches widened from 0.3 µm to 0.45 µm. The bench was split into four parts loaded in turn, and the bootstrap hold stiffened to 10 MΩ. The row is met at all three corners, and the phase 2 time constant stays below 2 ns.

| Corner | phase_margin_deg, phase 1 | phase_margin_deg, phase 2 | autozero_unity_gain_mhz | transfer_unity_gain_mhz | transfer_tau_ns | Command |
|---|---|---|---|---|---|---|
| tt_1v20_27c | 53.70 | 61.04 | 232.0 | 179.9 | 0.88 | `signoff sim signoff/pledith.toml amplifier --corner tt_1v20_27c` |
| ss_1v08_m20c | 56.71 | 57.13 | 105.1 | 84.8 | 1.88 | `signoff sim signoff/pledith.toml amplifier --corner ss_1v08_m20c` |
| ff_1v32_85c | 51.99 | 61.67 | 310.0 | 229.6 | 0.69 | `signoff sim signoff/pledith.toml amplifier --corner ff_1v32_85c` |
| ss, 1.08 V, 85 C | 57.08 | 62.02 | 103.1 | 83.7 | 1.90 | `signoff sim signoff/pledith.toml amplifier --corner ss_1v08_m20c --at temp=85` |
| ff, 1.08 V, 85 C | 50.41 | 57.65 | 195.1 | 152.5 | 1.04 | `signoff sim signoff/pledith.toml amplifier --corner ff_1v32_85c --at vdd=1.08` |

The gain margins are 8.4 dB and 9.9 dB at tt_1v20_27c, 10.6 dB and 12.7 dB at ss_1v08_m20c, and 7.7 dB and 9.7 dB at ff_1v32_85c (phase 1 and phase 2). The least margin in time is the phase 2 time constant at ss, 6 % under its limit at -20 C and 5 % at 85 C. The crossing with passives opposite to the transistors was not run. The figures are from the schematic with estimated wire loads.

## Attempt 3

No change to the amplifier. The switches changed around it: the bootstrap drivers lost their keeper, both dummies were removed and the transfer switch was widened from 0.45 µm to 0.56 µm (see the residual_offset attempts), commit e1c4a6c. Without the auto-zero dummy on X the margin rises in both phases. The row is met at the three corners and at the four crossings.

| Corner | phase_margin_deg, phase 1 | phase_margin_deg, phase 2 | transfer_tau_ns | gain margins (dB) | dc_gain_db |
|---|---|---|---|---|---|
| tt_1v20_27c | 56.24 | 63.81 | 0.80 | 8.2, 9.4 | 70.17 |
| ss_1v08_m20c | 59.53 | 60.45 | 1.72 | 10.4, 12.2 | 76.23 |
| ff_1v32_85c | 54.37 | 64.11 | 0.63 | 7.6, 9.1 | 63.38 |
| ss_1v08_85c | 59.68 | 65.16 | 1.76 | 11.7, 12.6 | 70.48 |
| ff_1v08_85c | 53.06 | 60.85 | 0.95 | 9.3, 10.6 | 62.87 |
| ss_1v08_m20c_bcs | 49.22 | 52.00 | 1.59 | 10.0, 11.6 | 76.23 |
| ff_1v32_85c_wcs | 54.40 | 65.61 | 0.57 | 7.0, 8.3 | 63.38 |

The three corners come from `signoff sim signoff/pledith.toml amplifier --corner CORNER --samples 0`, the crossings from `signoff sim -j 2 benches/crossings.toml amplifier switches --corner ss_1v08_85c,ff_1v08_85c,ss_1v08_m20c_bcs,ff_1v32_85c_wcs --samples 0`. The least margin is at ss with best-case passives, where the smaller Miller capacitor moves the crossover up. Each amplifier run takes about 5 CPU seconds.

## At every crossing, on the extracted core

benches/crossings.toml holds the row amplifier_phase_margin_crossings: at least 45° in both loops at supply 1.08, 1.2 and 1.32 V and temperature −20, 27 and 85 °C, with typical transistors and passives, and with slow and fast transistors each with best-case and worst-case passives. Each run below is `signoff sim -j N benches/crossings.toml amplifier --samples 0` (N = 4 before the change, 8 after) on the amplifier and switched capacitors as drawn and extracted (45 points of that row, plus the eight corners of the configuration for the locked rows). Each cell gives phase 1 / phase 2 in degrees.

### Before the change

Commit 0066f52 with the corner ff_1v32_m20c and the row added to benches/crossings.toml: Miller capacitor 5.2 µm, zero resistor 16 kΩ (32 µm of rppd), output inverter of 1.22 and 3.66 µm (n) and 4 and 12 µm (p). 11 of the 90 values are below 45°, the least 36.2° at ff, 1.32 V, −20 °C with worst-case passives (crossover 395 MHz), and 39.5° at ss, 1.08 V, −20 °C with best-case passives. The transfer loop's time constant at ss_1v08_m20c is 2.36 ns, and the amplifier draws 44.8 µA at tt_1v20_27c.

| Transistors, passives | 1.08 V, -20 °C | 1.08 V, 27 °C | 1.08 V, 85 °C | 1.2 V, -20 °C | 1.2 V, 27 °C | 1.2 V, 85 °C | 1.32 V, -20 °C | 1.32 V, 27 °C | 1.32 V, 85 °C |
|---|---|---|---|---|---|---|---|---|---|
| tt, typical | 46.7 / 56.8 | 47.9 / 58.6 | 49.4 / 60.3 | 48.7 / 60.5 | 50.6 / 62.2 | 52.4 / 63.6 | 45.8 / 60.1 | 49.8 / 63.3 | 53.5 / 65.7 |
| ss, wcs | 49.8 / 57.4 | 51.0 / 59.6 | 51.7 / 61.5 | 54.7 / 63.8 | 55.2 / 64.9 | 55.9 / 65.9 | 53.9 / 66.0 | 56.0 / 67.7 | 57.8 / 68.7 |
| ss, bcs | 39.5 / 49.2 | 41.1 / 51.5 | 42.1 / 53.4 | 44.4 / 54.9 | 45.0 / 56.0 | 45.8 / 57.1 | 46.7 / 58.3 | 47.7 / 59.2 | 48.6 / 59.9 |
| ff, bcs | 42.6 / 54.6 | 44.6 / 56.6 | 46.8 / 58.6 | 43.0 / 56.4 | 46.2 / 59.1 | 49.3 / 61.5 | 39.8 / 55.6 | 45.4 / 59.9 | 50.5 / 63.3 |
| ff, wcs | 50.2 / 62.3 | 53.0 / 64.9 | 56.0 / 67.3 | 44.7 / 59.6 | 50.5 / 64.9 | 56.3 / 69.4 | 36.2 / 52.2 | 44.7 / 61.0 | 54.2 / 69.2 |

### Trials on copies of the extracted netlist

Device sizes were changed by hand in copies of the run folders' extracted amplifier (the drawn wiring kept as extracted) and ngspice run on the bench deck at eight of the points above (twelve for the last row), among them the least of each pair of transistors and passives. Least margin over those points, transfer time constant at ss_1v08_m20c and amplifier current at tt_1v20_27c:

| Change | Least margin | Where | τ at ss (ns) | Current at tt (µA) |
|---|---|---|---|---|
| none | 36.2° | ff, wcs, 1.32 V, −20 °C | 2.36 | 44.8 |
| Miller capacitor 5.6 µm | 38.2° | ff, wcs, 1.32 V, −20 °C | 2.60 | 44.8 |
| zero resistor 12.5 kΩ | 36.9° | ss, bcs, 1.08 V, −20 °C | 2.42 | 44.8 |
| zero resistor 20.8 kΩ | 24.4° | ff, wcs, 1.32 V, −20 °C | 2.29 | 44.8 |
| 6.0 µm and 14.6 kΩ | 48.3° | ss, bcs, 1.08 V, −20 °C | 2.91 | 44.8 |
| output inverter 1.6 times wider | 39.6° | ff, wcs, 1.32 V, −20 °C | 2.37 | 59.0 |
| 1.6 times wider, 5.2 µm and 14.6 kΩ | 46.7° | ss, bcs, 1.08 V, −20 °C | 2.41 | 59.0 |
| 1.5 times wider, 5.3 µm and 14.6 kΩ | 46.6° | ff, wcs, 1.32 V, −20 °C | 2.46 | 56.6 |

A larger zero resistor helps ss, where 1/gm of the output inverter is large, and costs ff, where the zero falls below the crossover and lifts it towards the switch and wiring poles; a smaller one does the reverse. The Miller capacitor alone helps both at the price of settling at ss. A wider output inverter raises the second pole and shrinks the 1/gm term of the zero at every corner, so the zero resistor can be lowered for ff without losing ss. With the drawn wiring removed from the copies, the amplifier's mirror nodes took about 7° at both ends and its first-stage output and the compensation node about 8° at ff.

### Attempt 4 (kept)

Output inverter 1.5 times wider (1.83 and 5.49 µm n, 6 and 18 µm p, the same finger widths), Miller capacitor 5.3 µm (43 fF), zero resistor 14.6 kΩ (28 µm of rppd), in the schematic and the layout, and the resistor row moved to the top of the amplifier under the capacitor, which shortens the compensation node (its wiring fell from 5.1 to 3.3 fF). Every one of the 90 values holds, the least 46.2° at ss, 1.08 V, −20 °C with best-case passives and 48.8° at ff, 1.32 V, −20 °C with worst-case passives. integrator_dc_gain is at least 62.8 dB at all eight corners. The transfer loop's time constant at ss_1v08_m20c is 2.51 ns (2.36 before), and the amplifier draws 56.6 µA at tt_1v20_27c, against the plan's 45 µA. The run took 64 s of wall time and 7.5 CPU minutes. doc/crossings.md tabulates the same grid from the run of `make crossings` on commit 47aef8c, which gave the same figures.
