# Comparator: slow recovery of the references

When IN is far from the threshold, the input device on that side is strongly inverted and its gate sees the rail through the whole channel capacitance. A rail that still drifts by a fraction of a millivolt while the state floats then moves the state by a comparable amount.

Two references recovered too slowly after the rails jumped. The mid-rail divider carried 0.3 µA, so the charge that the followers coupled into it took several nanoseconds to leave. The rail sources and sinks hung directly on the beta multiplier, whose loop recovers far more slowly than a single diode, and the coupling through their drains reached it directly.

The divider now carries about 2.7 µA at tt and holds 55 fF. The rail sources and sinks take their gates from small diodes of their own, fed by one mirror stage, so the disturbance settles in those diodes within about a nanosecond.
