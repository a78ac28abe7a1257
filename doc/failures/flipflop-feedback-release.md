# Flip-flop: feedback switches released with the transfer switch

The feedback switches were gated by P2, so they opened at P2 falling together with the transfer switch. Their channel charge landed on the plate of Cs, which then floated, and reached X through Cs while F was being isolated. Part of it stayed on F, and since only one of the two switches is on in each phase 2, the charge depended on BIT.

A nor latch in the flip-flop is now set by P2 and cleared by P1 through a 0.45 µm long-channel inverter, and it gates both switch drivers. The plate stays driven through the gap between the phases and is released only after the boosted auto-zero gate is up, before the sampling switch closes, so the charge is absorbed by the auto-zero loop. The drivers close the switches one latch delay after P2 rises, which still leaves BIT settled well before.
