# Phase generator: P1 rising too soon after P2 falling

In the first cut, P1 waited for P2B through a single inverter, so P1 rose only a few gate delays after P2 fell. The boosted gate of the transfer switch was still coming down when the auto-zero switch closed and pulled OUT toward X, so part of the charge that the transfer switch left on F depended on the edge timing and moved with every change of the pull-down strength.

P1 now waits for P2B through two 0.8 µm long-channel inverters and a buffer. The transfer switch is fully off well before the auto-zero switch closes at every corner. The amplifier bench prints the gap as transfer_to_autozero_ns: 0.70 ns at tt_1v20_27c, 0.94 ns at ss_1v08_m20c and 0.60 ns at ff_1v32_85c, and 0.78 ns at ff with 1.08 V and 1.09 ns at ss with 85 C. The longer gap costs the same time from phase 1, and the amplifier runs open loop during it.
