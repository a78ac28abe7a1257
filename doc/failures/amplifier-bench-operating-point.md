# Amplifier bench: shared operating point and bootstrap hold

The first bench held the dc gain servo, both loops and the bootstrap transient in one netlist. At ss_1v08_m20c its operating point failed through every stepping method, ngspice fell back to a transient operating point, and the 1 MH loop-break inductor kept the amplifier input away from X, so both loops showed no gain at all. The two loops converge alone, but not together.

The bench now loads one part at a time with alterparam and reset. Each dc sweep of the gain servo starts at mid-rail, where it always converges, and runs outward.

The bootstrap capacitors were first held through 1 GΩ. At ff_1v32_85c the subthreshold leakage of the charge device drained that hold, the boost node fell to VDD and the switch settled in a second, nearly-off operating point. The hold is now 10 MΩ, and the bench stops with an error if a switch gate is not at least VDD/2 above OUT.
