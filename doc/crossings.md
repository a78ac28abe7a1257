# Crossings of the specified ranges

The three corners of the configuration put slow transistors with low supply and cold, and fast transistors with high supply and hot, each with the passives on their own side. benches/crossings.toml adds five corners that cross those ranges, and the row amplifier_phase_margin_crossings, which runs the amplifier over a grid of supply and temperature. `make crossings` runs both outside CI, on the drawn core (the amplifier, switched capacitors and comparator extracted, capacitance only):

```
signoff sim -j 2 benches/crossings.toml amplifier --samples 0 --out build/crossings/amplifier
signoff sim -j 2 benches/crossings.toml comparator comparator_clocked switches \
    --corner ss_1v08_85c,ff_1v08_85c,ss_1v08_m20c_bcs,ff_1v32_m20c,ff_1v32_85c_wcs \
    --samples 0 --out build/crossings/blocks
```

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_1v08_85c | ss | 1.08 V | 85 °C | wcs |
| ff_1v08_85c | ff | 1.08 V | 85 °C | bcs |
| ss_1v08_m20c_bcs | ss | 1.08 V | −20 °C | bcs |
| ff_1v32_m20c | ff | 1.32 V | −20 °C | bcs |
| ff_1v32_85c_wcs | ff | 1.32 V | 85 °C | wcs |

The first command runs the amplifier bench at the eight corners of the configuration for the locked rows, and for amplifier_phase_margin_crossings at each pair of supply (1.08, 1.2 and 1.32 V) and temperature (−20, 27 and 85 °C) with five pairs of transistors and passives: typical with typical, slow with worst-case and with best-case, fast with best-case and with worst-case. That is 45 points, and 90 values of the row, since each point gives the margin of both loops; the row asks for at least 45° at every one. The second command runs the comparator, comparator_clocked and switches benches at the five crossing corners. The integrator and modulator benches were not run at the crossings.

## Results

The figures below come from one run of `make crossings JOBS=6` on commit 47aef8c, 2026-12-24 (7 minutes 13 seconds of wall time and 35.2 CPU minutes on 8 cores; the amplifier command alone, run once before it with -j 8 on the same tree, took 64 s and 7.5 CPU minutes). All of them are on the extracted core. The limits are those of the rows at the three corners of the configuration; the clocked rows are the project's own.

### The amplifier over the grid

Phase margin of the auto-zero loop (phase 1) / the transfer loop (phase 2), in degrees:

| Transistors, passives | 1.08 V, -20 °C | 1.08 V, 27 °C | 1.08 V, 85 °C | 1.2 V, -20 °C | 1.2 V, 27 °C | 1.2 V, 85 °C | 1.32 V, -20 °C | 1.32 V, 27 °C | 1.32 V, 85 °C |
|---|---|---|---|---|---|---|---|---|---|
| tt, typical | 52.3 / 63.2 | 53.6 / 64.7 | 55.2 / 66.2 | 55.2 / 67.2 | 56.8 / 68.4 | 58.4 / 69.4 | 54.8 / 69.0 | 57.8 / 70.8 | 60.4 / 71.9 |
| ss, wcs | 55.8 / 64.0 | 56.6 / 65.7 | 57.3 / 67.2 | 60.3 / 69.7 | 60.7 / 70.5 | 61.3 / 71.2 | 61.3 / 73.2 | 62.8 / 73.9 | 63.9 / 74.2 |
| ss, bcs | 46.2 / 56.6 | 47.5 / 58.5 | 48.5 / 60.0 | 50.3 / 61.5 | 51.0 / 62.5 | 51.9 / 63.4 | 52.8 / 64.9 | 53.8 / 65.5 | 54.7 / 66.0 |
| ff, bcs | 48.6 / 61.3 | 50.6 / 63.0 | 52.8 / 64.7 | 50.5 / 64.2 | 53.1 / 66.0 | 55.6 / 67.5 | 49.9 / 65.4 | 54.1 / 68.1 | 57.7 / 69.8 |
| ff, wcs | 57.2 / 69.4 | 59.6 / 71.2 | 61.9 / 72.8 | 54.9 / 70.4 | 59.6 / 73.5 | 63.8 / 75.6 | 48.8 / 66.9 | 56.7 / 73.4 | 64.0 / 77.5 |

All 90 values hold, the least 46.2° at ss, 1.08 V, −20 °C with best-case passives, and 48.8° at ff, 1.32 V, −20 °C with worst-case passives. integrator_dc_gain is at least 62.8 dB (ff_1v08_85c) at the eight corners.

### The blocks at the crossing corners

| Figure | Limit | ss_1v08_85c | ff_1v08_85c | ss_1v08_m20c_bcs | ff_1v32_m20c | ff_1v32_85c_wcs |
|---|---|---|---|---|---|---|
| amplifier dc_gain_db | at least 60 dB | 70.22 | 62.82 | 75.86 | 68.96 | 63.34 |
| amplifier phase_margin_deg, phase 1 / phase 2 | at least 45° | 57.26 / 67.15 | 52.76 / 64.71 | 46.24 / 56.59 | 49.87 / 65.38 | 64.02 / 77.50 |
| amplifier transfer_tau_ns | printed | 2.60 | 1.43 | 2.29 | 0.66 | 0.99 |
| amplifier current (µA) | printed | 24.9 | 59.8 | 15.7 | 120.4 | 117.9 |
| comparator threshold_shift_mv | 2.5 to 6.5 mV | 4.640 | 5.361 | 3.259 | 4.273 | 5.672 |
| comparator kickback_mv | at most 0.1 mV | 0.084 | 0.058 | 0.069 | 0.073 | 0.060 |
| comparator decision_ns, 2 mV after the opposite state | printed | 24.2 | 13.3 | 25.8 | 8.9 | 9.8 |
| comparator_clocked clocked_step_mv | 2.5 to 6.5 mV | 10.977 | 6.116 | 8.311 | 4.362 | 5.956 |
| comparator_clocked memory_error_mv | printed | 3.029 | 0.537 | 2.757 | 0.527 | 0.107 |
| comparator_clocked memory_ratio | at most 0.5 | 0.482 | 0.090 | 0.483 | 0.121 | 0.019 |
| switches test_mode_offset_mv | −8.4 to 8.4 mV | -4.333 | -0.178 | -5.147 | -0.586 | -0.817 |
| switches offset at 10 % of full scale (mV) | printed | -2.140 | 1.161 | 6.719 | 1.198 | 0.703 |
| switches fitted α | printed | 0.9884 | 0.9903 | 0.9949 | 0.9919 | 0.9924 |
| auto-zero switch on-resistance at mid-rail (Ω) | printed | 4589 | 3443 | 5335 | 2107 | 2252 |
| transfer switch on-resistance at mid-rail (Ω) | printed | 2418 | 1881 | 2854 | 1157 | 1229 |

Every row holds at the five crossing corners except clocked_threshold_step at the two slow ones, 10.98 mV at ss_1v08_85c and 8.31 mV at ss_1v08_m20c_bcs. That is the miss listed in signoff/pending under clocked_threshold_step, which is also missed at ss_1v08_m20c; the slow comparator decides 2 mV in 24 ns to 26 ns at these corners, and the row's reason in that list says how this moves the captured threshold. clocked_memory holds everywhere, with 0.48 at both slow crossings against its limit of 0.5.
