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
