# Amplifier: gain lost at the ends of the output range

The first amplifier had plain current mirrors in stage 1 and a plain inverter in stage 2. At ff_1v32_85c the output devices run in strong inversion, and at OUT = VDD/2 ± 0.25 V one of them is close to triode, so the output stage gain fell far below its mid-rail value and the least gain over the range missed 60 dB in hand sweeps. Longer channels raised the gain but put the mirror poles and the second pole below the loop crossover.

Stage 1 now uses self-biased cascode mirrors (a wide, short cascode on the same gate as the diode), and each side of the output inverter is a self-cascode with a top device three times wider than the bottom one. Both keep short channels, so the speed of the loop is kept while the least gain at ff is about 63 dB.
