# Modulator bench: CPU time of the synthesised logic on transistors

The plan put the whole synthesised pledith_control on transistors in every modulator run and budgeted 6 CPU minutes a point, from an estimate of about 900 PSP devices. The synthesised netlist alone holds 171 cells and 2534 transistors (58 sg13g2_dfrbpq_1 of 32 transistors each), and the whole modulator about 2800.

The first timed runs at tt_1v20_27c, by hand in ngspice on 1.5 us of the bench with gear integration and a 2 ns largest step, took 809 s at reltol=1e-4 and 435 s at reltol=1e-3. The full 10 us point is then about 90 and 48 CPU minutes, and `signoff sim signoff/pledith.toml modulator --corner tt_1v20_27c --at fraction=0.25` stopped at its 30-minute limit twice. Matrix loads take 90 % of the time, about 5 us for each PSP evaluation, so saved nodes and step control, which the plan named as the remedy, could not close the gap: a 5 ns largest step saved 15 % and trtol nothing.

The bench now runs twice in one deck. In the modulator run the control logic is its RTL in Icarus through d_cosim (benches/pledith_control_cosim.spice), with the input pin loads of the synthesised netlist from the kit's typical Liberty and kit buffers as output drivers, so every analog block stays on transistors. A second run of the same deck (logic_run = 1) puts the synthesised netlist on transistors behind the same clock path (kit clock buffer, pledith_phase_generator, the logic clock buffer) on a supply of its own, and its mean current over 16 clocks after reset is added to the modulator run's supply current. In normal operation the counters sit behind the closed clock gate, so only the LFSR and the synchronisers switch, and their activity does not depend on the input.

The d_cosim bridges double the analog time points (31,000 against 15,000 in 2 us, measured with the logic's outputs tied instead), because every clock edge into the adc_bridge is a breakpoint. The modulator deck therefore also sets reltol=1e-3, which halved its CPU time again (150 s to 80 s on the first 2 us) and resolves a density over 256 clocks and a mean current. The integrator bench, which fits offsets of a fraction of a millivolt, keeps reltol=1e-4.
