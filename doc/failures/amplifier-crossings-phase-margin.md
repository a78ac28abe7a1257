# Amplifier phase margin at the crossings of supply and temperature

The Miller capacitor (5.2 µm) and zero resistor (16 kΩ) set for the extracted core held 45° at the three corners of the configuration only. The crossings were not run again after that change, and their list had no fast transistors at −20 °C. The amplifier bench on the extracted core of commit 0066f52, with ff_1v32_m20c added to benches/crossings.toml, gave 39.8° in the auto-zero loop at ff, 1.32 V, −20 °C with best-case passives, 36.2° there with worst-case passives, and 39.5° at ss, 1.08 V, −20 °C with best-case passives; 11 of the 90 values of the grid of supply and temperature were below 45°.

Cause: the class-C stages' current, and with it the auto-zero loop's crossover, spans 80 MHz to 395 MHz over the specified ranges, while the switch and wiring poles stay put. The Miller zero sits at 1/(2π Cc (Rz − 1/gm2)). At ff, 1/gm2 is small and the zero falls below the crossover, which lifts the crossover into those poles. At ss, 1/gm2 is large and the zero moves up, so the zero adds too little phase there. One resistor could not serve both ends, and the best-case passives moved both Cc and Rz by 10 % against the margin.

Fix, in the schematic and the layout: output inverter 1.5 times wider, which raises the second pole and shrinks the 1/gm2 term at every corner; zero resistor 14.6 kΩ (28 µm of rppd) and Miller capacitor 5.3 µm. The resistor row moved to the top of the amplifier under the capacitor, so the compensation node is short. The least margin of the grid is now 46.2° (ss, 1.08 V, −20 °C, best-case passives). The costs: 11.8 µA more at tt_1v20_27c (amplifier 56.6 µA against the plan's 45 µA), and a transfer time constant of 2.51 ns at ss_1v08_m20c against 2.36 ns. The row amplifier_phase_margin_crossings in benches/crossings.toml holds the grid, and `make crossings` runs it. The runs and trials are in the amplifier phase margin attempts (doc/attempts/amplifier_phase_margin.md).

The CI run of commit 47aef8c against that of f2d481e shows how the change moved the rows around it. Rows listed as missed: residual_offset went from −4.16 to +1.95 mV (16 of 90 outside) to −5.29 to +0.40 mV (25 outside); offset_every_corner's worst value went from −12.34 to −7.39 mV at ss_1v08_m20c, while tt at 90 % of full scale went from −2.15 to −2.64 mV; clocked_threshold_step went from 7.80 to 7.60 mV at ss_1v08_m20c. Rows met: clocked_memory rose from 0.34 to 0.46 at ss_1v08_m20c (limit 0.5), supply_current from 95.3 to 106.9 µA, and density, start-up and integrator_dc_gain stay where they were. In the amplifier bench's DC part at ss_1v08_m20c, ngspice now finds the operating point only by its transient fallback, and signoff notes it. The bench's own check that the servo holds OUT on each target within 1 mV passes there.
