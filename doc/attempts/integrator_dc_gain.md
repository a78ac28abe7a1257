# Attempts at integrator_dc_gain

The row asks for at least 60 dB from pledith_amplifier at every corner, taken as the least incremental gain dOUT/dIN while OUT spans VDD/2 ± 0.25 V. The amplifier bench holds OUT on a swept target with a servo and reads the input through a node scaled by 1000, in 10 mV steps of OUT from mid-rail outward.

The gain is set by the output inverter at the ends of the output range at ff_1v32_85c, where its devices are in strong inversion and close to triode. Plain mirrors and a plain output inverter fell short of the row there in hand sweeps, which led to the self-biased cascode mirrors and the self-cascoded output inverter of the first signoff attempt.

## Attempt 1

Stage 1 with self-biased cascode mirrors (output 0.35 of the pmos diode and 0.7 of the nmos diode), stage 2 a self-cascoded inverter (nmos 0.94 µm, pmos 3.1 µm, 0.35 µm long, top devices three times wider and 0.2 µm long), 15 kΩ and 39 fF Miller network. The bench then broke each loop with double injection and held all its parts in one operating point.

| Corner | dc_gain_db | Command |
|---|---|---|
| tt_1v20_27c | 70.23 | `signoff sim signoff/pledith.toml amplifier --corner tt_1v20_27c` |
| ff_1v32_85c | 63.30 | `signoff sim signoff/pledith.toml amplifier --corner ff_1v32_85c` |
| ss_1v08_m20c | no value | `signoff sim signoff/pledith.toml amplifier --corner ss_1v08_m20c` |

At ss_1v08_m20c the shared operating point did not converge and the run stopped before the gain was printed (see the failure note on the bench operating point).

## Attempt 2

Output inverter 30 % wider (nmos 1.22 µm, pmos 4 µm), stage 1 5 % narrower, 20 kΩ and 33 fF Miller network, and the bench split into four parts loaded in turn. The row is met at all three corners.

| Corner | dc_gain_db | amplifier_current_ua | Command |
|---|---|---|---|
| tt_1v20_27c | 70.17 | 44.84 | `signoff sim signoff/pledith.toml amplifier --corner tt_1v20_27c` |
| ss_1v08_m20c | 76.23 | 12.66 | `signoff sim signoff/pledith.toml amplifier --corner ss_1v08_m20c` |
| ff_1v32_85c | 63.38 | 92.62 | `signoff sim signoff/pledith.toml amplifier --corner ff_1v32_85c` |
| ss, 1.08 V, 85 C | 70.48 | 19.68 | `signoff sim signoff/pledith.toml amplifier --corner ss_1v08_m20c --at temp=85` |
| ff, 1.08 V, 85 C | 62.87 | 47.33 | `signoff sim signoff/pledith.toml amplifier --corner ff_1v32_85c --at vdd=1.08` |

The gain is least at ff with 1.08 V. The crossing with passives opposite to the transistors was not run. The schematic carries estimated wire loads only, and the figures are from the schematic.
