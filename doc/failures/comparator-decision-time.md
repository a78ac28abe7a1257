# Comparator: decision time longer than 4 ns

The loop leaves the comparator about 4 ns at the slow corner to resolve an overdrive of ε (1.86 mV) after either previous decision. The bench steps IN from 0.2 V on one side of the threshold to an overdrive on the other side and reads OUT 4 ns later. No overdrive up to 300 mV is resolved in that time at any of the three corners. The slowest of the two directions takes 20.4 ns for 10 mV and 7.4 ns for 50 mV at tt_1v20_27c, 27.9 ns and 9.2 ns at ss_1v08_m20c, and 16.1 ns and 7.3 ns at ff_1v32_85c (`signoff sim signoff/pledith.toml comparator --corner NAME`).

The cause is the weak-inversion first stage. Its current density is bounded by the requirement that the threshold step follow kT/q, and the matching of the dither legs needs several square micrometres of gate, so the stage drives some 10 fF with a fraction of a microampere. A larger rail current, a smaller second-stage gate and a diode-connected load on the first stage shortened the decision, but the gap to 4 ns is still large.

This is open. An overdrive of 50 mV is resolved within 9.2 ns at every corner, while overdrives near ε are decided late. What that costs the loop is for the modulator bench to show. A latch clocked inside phase 1, or a first stage allowed into moderate inversion, would change the architecture.
