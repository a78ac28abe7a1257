# Input select: plain transmission gate at mid-rail

A transmission gate of 0.5 µm NMOS and 1 µm PMOS has an on-resistance of 195 kΩ at mid-rail at ss_1v08_m20c, because neither device reaches threshold there (11 kΩ at tt_1v20_27c). With VIN at 0.54 V through 10 kΩ, the sampled value at the end of phase 1 was still 36 mV low after a phase 2 on VSS and 31 mV high after a phase 2 on VDD. The NMOS and PMOS conduct unequally as the node swings, so the two residues do not cancel and the difference appears as an input error of several millivolts.

Both devices were widened to 8 µm, which gives 5.0 kΩ at mid-rail at ss_1v08_m20c (0.59 kΩ at tt, 0.24 kΩ at ff). The sampled value then settles to within 0.06 mV from either rail. Wider switches (12 µm and 16 µm) improved it little, since the 10 kΩ source and the sampling network set the remaining time constant.
