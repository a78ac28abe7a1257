# Input select: divider left on VSAMPLE

In the first arrangement the two rppd resistors were joined to VSAMPLE at all times and only their rail ends were switched. In normal operation the resistors then hung on VSAMPLE as a distributed RC line of about 62 kΩ and several femtofarads. Each sampling charge leaked into that line and came back slowly, so at ss_1v08_m20c the sampled value was still 0.15 mV off at the end of phase 1, however wide the input switch was. Removing the resistors from the netlist brought it to about 0.03 mV, which located the cause.

The divider now connects to VSAMPLE through its own transmission gate, closed in test mode only, so in normal operation VSAMPLE sees only the junctions of that gate.
