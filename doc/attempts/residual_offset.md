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

## Attempt 3

The comparator of the threshold_shift attempt 4 (legs restored to a 4.4 mV step), the flip-flop with its clocked devices at the rails (see the failure note on transient runs stopped with 'timestep too small'), and a fourth run of the bench in test mode, where the mid-rail divider drives VSAMPLE and the fit script prints test_mode_offset_mv with the α and g of the other three inputs. No switch, dummy or capacitor changed. The command was `signoff sim -j 2 signoff/pledith.toml integrator`.

| Corner | offset_mv at 10 / 50 / 90 % | test_mode_offset_mv | alpha | gain_coefficient | fit_residual_uv |
|---|---|---|---|---|---|
| tt_1v20_27c | −0.84 / −1.36 / −1.22 | −1.81 | 0.99948 | 0.20004 | 141.8 |
| ss_1v08_m20c | −0.99 / 1.51 / 3.24 | 1.30 | 0.99464 | 0.20165 | 579.4 |
| ff_1v32_85c | no value: the test-mode run stopped with 'timestep too small' at 469 ns | | | | |
| tt_1v20_27c, 30 samples | 90 values, mean −1.62, sigma 1.64, from −4.84 to 1.27, 25 outside ±2.5 | −6.24 to 2.03 (sigma 2.12) | 0.99878 to 1.0004 | 0.19835 to 0.20144 | 85 to 199 |

Neither row is met, and analysis says that the residual_offset row is out of reach of this plan's capacitors. A sigma of 1.64 mV at the input is 33 aC on Cs of 20 fF, two thirds of the 0.05 fC that the plan gives to all switch charge, and at this size it is the mismatch of the four bootstrapped switches and their dummies, whose channel charge the mismatch run varies from sample to sample, while the nominal offset is within ±1.4 mV at tt. With a sigma that large, 30 samples at three inputs cannot all stay within ±2.5 mV even with no systematic offset. The input-referred charge error falls as Cs grows and as the switches shrink, and both are changes of the plan (Cs about 20 fF, the switches set by the settling at ss), which belong to the next issue.

At ss_1v08_m20c the offset grows with the input, about 5 mV per volt, as a gain difference of 0.5 % between the input and the reference would, and the fitted pole (1 − α = 0.0054, about 5.2 time constants of settling against the plan's 6.5) and the fit residual are four times those at tt. In a copy of the bench with a kit buffer in place of the comparator the offsets at ss were 1.56 / −1.44 / 0.46 mV, so part of the growth comes from the comparator at the cold corner, whose decision after the opposite state takes 23 ns there.
