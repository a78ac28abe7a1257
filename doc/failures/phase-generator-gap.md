# Phase generator: gap from P1D to P2 too short at the fast corner

The first cut used two delay inverters with 0.5 µm channels between the phase 2 NOR and the P2 buffers. P2 rose 0.39 ns after P1D fell at ff_1v32_85c (0.49 ns at tt_1v20_27c, 0.70 ns at ss_1v08_m20c), below the 0.5 ns that the flip-flop needs to settle BIT before the feedback switches close.

The delay stages were lengthened to 0.9 µm. Long channels also spread less over the corners than short ones. The amplifier bench prints the gap as sampling_to_transfer_ns, which runs from 0.68 ns at ff_1v32_85c to 1.18 ns at ss with 85 C. The gap from P2 falling to P1 rising has a note of its own.
