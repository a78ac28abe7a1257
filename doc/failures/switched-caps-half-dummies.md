# Switched capacitors: half-size dummies on bootstrapped switches

With dummies of half the main width, the charge left on X when the auto-zero switch opened, and on F when the transfer switch opened, was each several times the 0.05 fC budget in hand runs at tt. The two largely cancel in the state, but they do not track over mismatch. A half-size dummy cancels an ordinary switch because both gates swing the same voltage with the same overdrive. Here the main gate swings from VDD + OUT to 0 V with an overdrive close to VDD, while the dummy gate swings only VDD and its overdrive is reduced by the source voltage.

The dummies were first made 1.6 (auto-zero) and 1.5 (transfer) times the main width. Since they were moved to later clocks, which the note on dummy clocks describes, they are 1.3 and 1.27 times the main width (0.59 µm and 0.57 µm). The reasoning is unchanged: the dummy must match the charge that the boosted main gate leaves on its node, not half the main channel.

The bootstrap capacitors were also raised from 24 fF to 47 fF, which reduced that dependence on F.
