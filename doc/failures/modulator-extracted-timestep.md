# Modulator bench on the extracted core: 'timestep too small' at the slow corner

The first run of the drawn switched capacitors' configuration with 7.5 µm bootstrap capacitors (`signoff run signoff/pledith_switched_caps.toml` at commit 0061678) met density_quarter_scale at tt_1v20_27c and ff_1v32_85c, but the run at ss_1v08_m20c stopped at 6.71 µs with ngspice's 'Timestep too small; timestep = 2.5e-21' and gave no value. It is the failure that the note on transient runs stopped with 'timestep too small' traces to the kit's PSP model, which does not limit the voltage step of a Newton iteration. The instance whose iterate ran away was not traced this time.

A copy of the failing deck with the transient's maximum step at 1 ns instead of 2 ns ran through, with a density error of 0.0039 and no more time points (62,122 against 64,283 for the run at tt), so the bench now sets 1 ns. A copy at reltol=1e-4 was stopped before its end, because it was not needed. The change avoids the failing iterate; it does not remove the cause, and a later netlist can meet it again.
