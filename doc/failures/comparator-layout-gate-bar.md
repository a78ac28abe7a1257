# Comparator layout: gate bar against the contacts of a narrow finger

The two long single-finger devices of 0.15 µm width, xbias_resistor (l 7.7 µm) and xstart_pullup (l 40 µm), failed M1.b by 0.035 µm at both ends. With conn_gates set, the generator draws a Metal1 bar over the gate contact that reaches past the gate on both sides to the source and drain, where neighbouring fingers would join. On a finger narrower than its contact, the diffusion contact is dogboned and its Metal1 rises to 0.145 µm below that bar.

Fix: a single finger narrower than 0.3 µm is generated without the bar (conn_gates 0). Its gate contact and the strap up to its track are unchanged. In the other blocks this removes only the bar of xmpm in the amplifier and of the two release devices in the switched capacitors, which a comparison of their GDS with the one built from main confirmed. Both still pass DRC and LVS.
