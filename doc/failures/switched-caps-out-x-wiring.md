# Switched capacitors: wiring between OUT and X

The first drawn switched-capacitor block extracted 2.9 fF between OUT and X, because the two nets had neighbouring metal3 tracks in the channel below the transistor row and ran side by side for about 12 µm. That capacitance is shorted by the auto-zero switch in phase 1 and sits in parallel with Ci in phase 2, so each phase 2 it takes its share of the state and each phase 1 throws it away. With Ci at 100 fF, the integrator's pole would have dropped by about 0.03, far more than its leak from finite gain.

X is now a quiet net in the layout script: its track is placed next to the row, so its straps are short, with one free track between it and every other net. The extracted OUT to X capacitance fell to 0.34 fF (`signoff extract signoff/pledith_switched_caps.toml pledith_switched_caps`). The remaining coupling of X is mostly to VSS (6.9 fF), which lowers the pole only through the amplifier's finite gain, and to F (2.5 fF), which adds to Ci.
