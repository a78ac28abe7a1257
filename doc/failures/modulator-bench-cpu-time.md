# Modulator bench: CPU time of the synthesised logic on transistors

The plan put the whole synthesised pledith_control on transistors in every modulator run and budgeted 6 CPU minutes a point, from an estimate of about 900 PSP devices. The synthesised netlist alone holds 171 cells and 2534 transistors (58 sg13g2_dfrbpq_1 of 32 transistors each), and the whole modulator about 2800.

The first timed runs at tt_1v20_27c, by hand in ngspice on 1.5 us of the bench with gear integration and a 2 ns largest step, took 809 s at reltol=1e-4 and 435 s at reltol=1e-3. The full 10 us point is then about 90 and 48 CPU minutes, and `signoff sim signoff/pledith.toml modulator --corner tt_1v20_27c --at fraction=0.25` stopped at its 30-minute limit. Matrix loads take 90 % of the time, about 5 us for each PSP evaluation, so saved nodes and step control, which the plan named as the remedy, could not close the gap: a 5 ns largest step saved 15 % and trtol nothing.

The bench now runs twice in one deck. In the modulator run the control logic is its RTL in Icarus through d_cosim (benches/pledith_control_cosim.spice), with the input pin loads of the synthesised netlist from the kit's typical Liberty and kit buffers as output drivers, so every analog block stays on transistors. A second run of the same deck (logic_run = 1) puts the synthesised netlist on transistors behind the same clock path (kit clock buffer, pledith_phase_generator, the logic clock buffer) on a supply of its own, and its mean current over 16 clocks after reset is added to the modulator run's supply current. In normal operation the counters sit behind the closed clock gate, so only the LFSR and the synchronisers switch, and their activity does not depend on the input.

The d_cosim bridges double the analog time points (31,000 against 15,000 in the first 2 us, measured by hand with the logic's outputs tied instead), because every clock edge into the adc_bridge is a breakpoint. A deck-level reltol=1e-3 halved the CPU time (150 s to 80 s on the first 2 us), but three of the six points then stopped with 'timestep too small' (see the note on that failure), so the bench runs at the configuration's reltol=1e-4 with the KLU solver. `signoff sim -j 6 signoff/pledith.toml modulator` took 35 minutes of wall time and 203 CPU minutes for the six points, about 34 CPU minutes a point against the plan's 6, with the other two cores busy. The bench sets minutes = 60.

This is not closed. The whole configuration then needs about 360 CPU minutes, which on eight cores is more than the 30 minutes that CI is allowed.
