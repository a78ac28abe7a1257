# Attempts at the comparator kickback

During phase 1 the integrator state F floats on Ci, and any charge that the comparator input moves then stays in the state. The comparator is held to a kickback of at most 0.1 mV at every corner, with threshold_shift kept within its row. This is a target of the design and not a locked row.

The comparator bench measures it on a real floating state. F sits on five cap_cmim units of 3.65 µm whose far plate is held at mid-rail, and is driven through a resistor and a transmission gate of kit devices with half-size dummies, switched by kit buffers. F rests 0.2 V on one side of the nominal threshold and steps at 1 ns to 2 mV or 0.2 V past it on the other side. The gate opens 14 ns after the step, and F floats for the 15.6 ns of phase 1. kickback_mv is the largest change of F over that float, from 0.3 ns after the gate edge, over both directions and both overdrives. The bench also prints decision_ns, from the step to OUT crossing VDD/2 with 2 mV of overdrive, the slower of the two directions, and overdrive_left_mv, the least overdrive actually left on F when the gate opens. All of it runs with both dither pins low.

The first cut was designed before this measurement existed. In the integrator bench run at tt_1v20_27c before this change, the step of F after each feedback event was about 3.3 mV too large, and the offsets were −4.65, −2.30 and −0.89 mV at 10, 50 and 90 % of full scale, with α = 0.993944, a gain coefficient of 0.19999 and a fit residual of 519 µV. The causes are described in the comparator failure notes on the rail current, the leg nodes and the references.

## Attempt 1

The load of the first stage moved to rails of its own held by flipped voltage followers, so the input device on the far side of the threshold takes the whole rail current and its rail follows IN. The dither legs have switches at both ends and are parked at the opposite supply when off. The mid-rail divider is stiffer, the rail mirrors have local diodes, and the second stage is a replica of the load. The target is met at every corner and at both crossings.

| Corner | kickback_mv | decision_ns | overdrive_left_mv | Command |
|---|---|---|---|---|
| tt_1v20_27c | 0.056 | 14.0 | 1.45 | `signoff sim signoff/pledith.toml comparator --corner tt_1v20_27c` |
| ss_1v08_m20c | 0.077 | 22.9 | 1.85 | `signoff sim signoff/pledith.toml comparator --corner ss_1v08_m20c` |
| ff_1v32_85c | 0.068 | 8.6 | 1.19 | `signoff sim signoff/pledith.toml comparator --corner ff_1v32_85c` |
| ss, 1.08 V, 85 C | 0.055 | 22.1 | 1.77 | `signoff sim signoff/pledith.toml comparator --corner ss_1v08_m20c --at temp=85` |
| ff, 1.08 V, 85 C | 0.057 | 11.8 | 1.48 | `signoff sim signoff/pledith.toml comparator --corner ff_1v32_85c --at vdd=1.08` |

In the fixed-seed mismatch runs the target is not held in every sample. The kickback reaches 0.113 mV at tt_1v20_27c, 0.122 mV at ss_1v08_m20c and 0.172 mV at ff_1v32_85c (`--samples 20` added to the commands above), and 13 of the 60 samples exceed 0.1 mV (3 at tt_1v20_27c, 2 at ss_1v08_m20c, 8 at ff_1v32_85c). In the worst sample at ff_1v32_85c the largest change follows the step with 0.2 V of overdrive. The cause of the spread over samples was not traced. In one sample at ss_1v08_m20c an overdrive of 2 mV is not resolved before the end of phase 1, and the bench prints a note in place of decision_ns.

With this comparator the integrator bench at tt_1v20_27c gives offsets of −0.83, −1.39 and −1.24 mV at 10, 50 and 90 % of full scale, with α = 0.999472, a gain coefficient of 0.20007 and a fit residual of 148 µV (`signoff sim signoff/pledith.toml integrator --corner tt_1v20_27c --samples 0`). The other blocks had changed between the two integrator runs, so they differ in more than the comparator.
