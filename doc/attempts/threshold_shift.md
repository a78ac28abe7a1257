# Attempts at threshold_shift

The row asks for a peak-to-peak threshold shift between the two dither states of 2.5 mV to 6.5 mV at every corner. Figures come from the comparator bench, which finds each threshold where OUT crosses VDD/2 in a 25 µV DC sweep.

## Attempt 1

The first stage runs from two starved rails held by followers at a mid-rail reference and fed from a weak-inversion beta multiplier. Each dither leg is three series units behind a switch against three parallel main units, and the pmos leg units are 10 % narrower than the main ones. The row is met at all three corners and at both crossings.

| Corner | threshold_shift_mv | Command |
|---|---|---|
| tt_1v20_27c | 3.773 | `signoff sim signoff/pledith.toml comparator --corner tt_1v20_27c` |
| ss_1v08_m20c | 2.901 | `signoff sim signoff/pledith.toml comparator --corner ss_1v08_m20c` |
| ff_1v32_85c | 4.740 | `signoff sim signoff/pledith.toml comparator --corner ff_1v32_85c` |
| ss, 1.08 V, 85 C | 4.150 | `signoff sim signoff/pledith.toml comparator --corner ss_1v08_m20c --at temp=85` |
| ff, 1.08 V, 85 C | 4.619 | `signoff sim signoff/pledith.toml comparator --corner ff_1v32_85c --at vdd=1.08` |

The first fixed-seed mismatch run at ss_1v08_m20c lost 3 of 20 samples, and the first at tt_1v20_27c lost 2 of 20. Both were testbench faults, not threshold misses, and are described in the comparator bench note on operating points. After the bench was mended every sample passed.

| Corner | threshold_shift_mv over 20 samples | Sigma | Command |
|---|---|---|---|
| tt_1v20_27c | 3.525 to 4.039 | 0.150 | `signoff sim signoff/pledith.toml comparator --corner tt_1v20_27c --samples 20` |
| ss_1v08_m20c | 2.675 to 3.126 | 0.132 | `signoff sim signoff/pledith.toml comparator --corner ss_1v08_m20c --samples 20` |
| ff_1v32_85c | 4.489 to 5.017 | 0.148 | `signoff sim signoff/pledith.toml comparator --corner ff_1v32_85c --samples 20` |

The cold corner has the least margin (0.175 mV above the limit in its worst sample), because kT/q is lowest there and the series legs lose a few percent of their ratio at low current.

## Attempt 2

The first stage was redesigned to stop its kickback onto the floating integrator state (see the kickback record and the comparator failure notes). Each dither leg is now two units in series against four main units, parked at the opposite supply when off, and the units are trimmed about 12 % narrower. The load sits on rails of its own, and the second stage is a replica of the load, so the input pair carries equal currents at the threshold at every corner. The nmos units are 0.6 µm by 1.2 µm and the pmos units 0.8 µm by 0.5 µm. The row is met at all three corners, at both crossings and in every mismatch sample.

| Corner | threshold_shift_mv | Command |
|---|---|---|
| tt_1v20_27c | 4.398 | `signoff sim signoff/pledith.toml comparator --corner tt_1v20_27c` |
| ss_1v08_m20c | 3.217 | `signoff sim signoff/pledith.toml comparator --corner ss_1v08_m20c` |
| ff_1v32_85c | 5.750 | `signoff sim signoff/pledith.toml comparator --corner ff_1v32_85c` |
| ss, 1.08 V, 85 C | 4.611 | `signoff sim signoff/pledith.toml comparator --corner ss_1v08_m20c --at temp=85` |
| ff, 1.08 V, 85 C | 5.432 | `signoff sim signoff/pledith.toml comparator --corner ff_1v32_85c --at vdd=1.08` |

| Corner | threshold_shift_mv over 20 samples | Sigma | Command |
|---|---|---|---|
| tt_1v20_27c | 3.837 to 4.801 | 0.224 | `signoff sim signoff/pledith.toml comparator --corner tt_1v20_27c --samples 20` |
| ss_1v08_m20c | 2.700 to 3.550 | 0.203 | `signoff sim signoff/pledith.toml comparator --corner ss_1v08_m20c --samples 20` |
| ff_1v32_85c | 5.136 to 6.211 | 0.248 | `signoff sim signoff/pledith.toml comparator --corner ff_1v32_85c --samples 20` |

The step is sized at 4.4 mV at tt, above the 3.7 mV of the plan. The gates are smaller than in attempt 1, because their capacitance to the rails is what couples charge into the floating state, so the mismatch of the step is larger, and the step still spreads a little wider than kT/q between the slow and fast corners. A step of 4.4 mV at tt places the cold corner and the fast corner about equally far from the limits in units of their sigma. The worst samples leave 0.20 mV at ss_1v08_m20c and 0.29 mV at ff_1v32_85c. The shift in the loop is then ε = 2.2 mV rather than 1.86 mV, which the model takes from this bench.

## Attempt 3

The specification sizes the legs so that the two states sit at VDD/2 ± ε, with ε = (VDD/2)·sqrt(1 + α² − 2α·cos(π/1024)) and α the integrator's pole. With α = 0.99947 from the integrator bench at tt_1v20_27c, 2ε is 3.74 mV, so the leg units of attempt 2 were narrowed to 0.59 µm (pmos) and 0.445 µm (nmos) and nothing else changed. The row is met at every corner. The project's own mismatch row is not: at the cold corner three of twenty samples fall below 2.5 mV.

| Corner | threshold_shift_mv | Command |
|---|---|---|
| tt_1v20_27c | 3.802 | `signoff sim signoff/pledith.toml comparator --corner tt_1v20_27c --samples 0` |
| ss_1v08_m20c | 2.700, and 2.201 to 2.998 over 20 samples (sigma 0.184) | `signoff sim signoff/pledith.toml comparator --corner ss_1v08_m20c` |

Attempt 1 held the mismatch run with large gates whose kickback moved the integrator state by several millivolts. Attempt 2 held it with small gates by sizing the step at 4.4 mV, which departs from the specified ε. Attempt 3 keeps the specified ε and the small gates, and loses the cold corner in mismatch, where the step is 2.7 mV against the 3.1 mV that kT/q scaling from 3.7 mV predicts. The two series leg units lose part of their ratio at the low current of the cold corner. Closing it needs either more leg gate area, which brings back kickback, or a leg whose ratio holds at low current.

## Attempt 4

The leg units of attempt 2 are restored (0.70 µm pmos, 0.53 µm nmos), with the rest of the comparator as in attempt 3, because the mismatch run decides the row and the plan's 3.7 mV cannot hold it at the cold corner with gates small enough for the kickback row. The step at tt is 4.4 mV, so the loop's ε is 2.2 mV rather than the plan's 1.86 mV; the model is to take ε from this bench. The row, the mismatch row and the kickback row are met at every corner.

| Corner | threshold_shift_mv | over 20 samples | kickback_mv | Command |
|---|---|---|---|---|
| tt_1v20_27c | 4.398 | 3.836 to 4.801 | 0.0624 | `signoff sim signoff/pledith.toml comparator --corner tt_1v20_27c --samples 20` |
| ss_1v08_m20c | 3.219 | 2.700 to 3.550 | 0.0767 | `signoff sim signoff/pledith.toml comparator --corner ss_1v08_m20c --samples 20` |
| ff_1v32_85c | 5.749 | 5.136 to 6.211 | 0.0704 | `signoff sim signoff/pledith.toml comparator --corner ff_1v32_85c --samples 20` |
