# Input select: decoupling capacitor too large

Decoupling capacitors of 150 fF and 1 pF on the divider node were tried in test mode at ss_1v08_m20c. With the divider at about 34 kΩ Thevenin resistance, their time constant is one clock or more, so the charge of each sample had not died away before the next one (2.7 mV and 7.7 mV left, against 0.25 mV with a single 20 fF unit). The mean sampled value also moved further from mid-rail (2.7 mV and 2.0 mV against 1.8 mV).

One capacitor unit of 3.65 µm by 3.65 µm is used, which recovers within a clock to well under one count.
