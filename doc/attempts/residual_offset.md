# Attempts at residual_offset

The row asks for an input-referred offset within ±2.5 mV at 10, 50 and 90 % of full scale over 30 fixed-seed mismatch samples at tt_1v20_27c. The project's row offset_every_corner holds the same limit at every corner without mismatch. The integrator bench runs the input select, phase generator, integrator, comparator and flip-flop from a supply ramp at each input, and scripts/integrator_fit.tcl fits F[n+1] − F[n] = (α − 1)(F[n] − VDD/2) + g(VIN − VDD·BIT[n]) + g·offset to the state at the end of each phase 2, with α and g shared by the three inputs.

The offset is set by the charge left on X while X floats (from the auto-zero switch opening to the transfer switch opening) and on F while F floats (from the transfer switch opening to the auto-zero switch opening), divided by Cs, together with the comparator's kickback onto F. 0.05 fC is 2.5 mV.

## Attempt 1

The first cut. The feedback switches opened at P2 falling together with the transfer switch, P1 rose a few gate delays after P2 fell, P1D followed P1B through one inverter, and the dummies (1.6 and 1.5 times the main width) were clocked by P1B and P2B.

| Corner | offset_mv at 10 / 50 / 90 % | alpha | fit_residual_uv | Command |
|---|---|---|---|---|
| tt_1v20_27c | −4.65 / −2.30 / −0.89 | 0.99394 | 519.5 | `signoff sim signoff/pledith.toml integrator --corner tt_1v20_27c` |

## Attempt 2

The feedback switches are held by a latch in the flip-flop from P2 rising until the auto-zero switch has closed. P1 rises at least 0.5 ns after P2 falls at every corner, P1D lags P1 on both edges and closes the sampling switch with a slow edge, and the dummies are clocked by P1DB (auto-zero) and P1D (transfer) at 0.59 µm and 0.57 µm. The failure notes of the phase generator, the flip-flop and the switched capacitors give the reasons. The comparator was being changed at the same time, and each corner ran with the comparator as it stood at that moment, so the three corners did not all see the same comparator.

| Corner | offset_mv at 10 / 50 / 90 % | alpha | gain_coefficient | fit_residual_uv | Command |
|---|---|---|---|---|---|
| tt_1v20_27c | −0.77 / −1.35 / −1.15 | 0.99912 | 0.20005 | 129.6 | `signoff sim signoff/pledith.toml integrator --corner tt_1v20_27c --samples 0` |
| ss_1v08_m20c | −1.04 / 1.57 / 3.43 | 0.99435 | 0.20166 | 619.1 | `signoff sim signoff/pledith.toml integrator --corner ss_1v08_m20c --samples 0` |
| ff_1v32_85c | −0.46 / −1.12 / −0.62 | 0.99774 | 0.19989 | 39.7 | `signoff sim signoff/pledith.toml integrator --corner ff_1v32_85c --samples 0` |

offset_every_corner is met at tt_1v20_27c and ff_1v32_85c and missed at ss_1v08_m20c at 90 % of full scale. The 30-sample mismatch run of residual_offset was not made. At ss_1v08_m20c the fit residual is five times that at tt, so the loop is less linear there. Two causes are known. The comparator's kickback onto F is largest at the slow corner, and it is being reduced in the comparator. The charge that the auto-zero switch leaves on X also depends on the state at ss, because the transfer dummy on F, held on through phase 1, sits near its threshold there and changes the capacitance of F, and because the amplifier is still settling in phase 1. With a kit buffer in place of the comparator, in transients outside the project, all three inputs stayed within the limit at the three corners.
