# Offset on the drawn block, attempt 1: quiet nets

Part of the attempts at the offset on the drawn switched capacitors (README.md in this folder). Rows: offset_every_corner and residual_offset.

The first drawn block ran X and OUT on neighbouring tracks, with 2.9 fF between them (design failure note 'Switched capacitors: wiring between OUT and X'). X, F and the boosted gate and boost nodes were then made quiet nets, each with a free track on either side and its metal4 column two slots from any other, and the bootstrap devices were placed above their switches with the bootstrap capacitors beside them. At tt_1v20_27c the offsets were -0.53 to -0.08 mV and the pole 0.987, but at ss_1v08_m20c the switches bench gave 7.9 kohm and 9.2 kohm for the auto-zero and transfer switches (3.9 and 3.1 on the schematic), and its 10 % run no longer fitted the loop (residual 10.5 mV). The boosted gates shared their 47 fF capacitors with 5 to 14 fF of wiring where the schematic had 1 to 2 fF. With 7.5 um bootstrap capacitors the switches came back to 4.6 and 4.3 kohm at ss, but the offset moved to -9.4 to -6.3 mV at tt and -28 to -7 mV at ss.
