# Comparator layout: wiring on the first stage and the inverters

The first extracted comparator met its threshold_shift row at every corner, but the same bench printed a kickback of 1.1 mV at tt_1v20_27c and 3.6 mV at ss_1v08_m20c, against 0.058 and 0.065 mV on the schematic. With 2 mV of overdrive, OUT was not resolved by the end of phase 1 at either corner. Magic extracted 29 fF of wiring on first, 16 fF on second and 8.7 fF on third. The wire loads in the schematic had estimated 1.9, 0.7 and 0.7 fF. With only the wiring on those three nets removed from the extracted netlist, the tt run gave 0.073 mV and 7.5 ns, so they are the cause. The wiring on the rails did not matter. IN also had 1.5 to 2.2 fF to each of DITHER_UP, down_enabled and up_inverted.

Changes: the third and output inverters were moved beside the second stage, and the load followers went to the dither control rows. first, second and third became quiet nets, placed next to their rows with the first-named net nearest. IN has its tracks between nets that hold still while it floats, and the metal4 columns of IN, first and second keep an empty slot on each side. Wiring fell to 14.7 fF on first, 4.9 fF on second and 5.3 fF on third. IN kept 0.34 fF to up_inverted and less to the other dither nets. The kickback fell to 0.057 mV at tt_1v20_27c, 0.158 mV at ss_1v08_m20c and 0.135 mV at ff_1v32_85c.

This is not mended in full. The decision takes 24.0 ns at tt_1v20_27c (10.9 ns on the schematic) and 16.5 ns at ff_1v32_85c, and 2 mV of overdrive is still not resolved by the end of phase 1 at ss_1v08_m20c. In the same removal test on a netlist with 16.3, 5.1 and 5.5 fF on first, second and third, a quarter of that wiring brought the decision at ss_1v08_m20c back to 19.9 ns, and half of it left 27.1 ns. The eight interleaved input units spread first over about 20 µm in each of two rows, so the channel wiring of this script cannot get near that. The drawn block needs first and second stages that tolerate the wiring they now carry, which is a change of the circuit (see the note on the decision time), and is left open.
