.subckt pledith_comparator IN OUT DITHER_UP DITHER_DOWN VDD VSS

* weak-inversion beta multiplier, bias current nUt*ln(8)/R, about 0.45 uA
* Every ratio is set by repeated unit devices, so narrow-width effects cancel.
xbias_diode_1 bias_n bias_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit, weak inversion
xbias_diode_2 bias_n bias_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit, weak inversion
xbias_wide_1 bias_p bias_n bias_source VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; eight units per diode unit
xbias_wide_2 bias_p bias_n bias_source VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; eight units per diode unit
xbias_wide_3 bias_p bias_n bias_source VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; eight units per diode unit
xbias_wide_4 bias_p bias_n bias_source VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; eight units per diode unit
xbias_wide_5 bias_p bias_n bias_source VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; eight units per diode unit
xbias_wide_6 bias_p bias_n bias_source VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; eight units per diode unit
xbias_wide_7 bias_p bias_n bias_source VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; eight units per diode unit
xbias_wide_8 bias_p bias_n bias_source VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; eight units per diode unit
xbias_wide_9 bias_p bias_n bias_source VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; eight units per diode unit
xbias_wide_10 bias_p bias_n bias_source VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; eight units per diode unit
xbias_wide_11 bias_p bias_n bias_source VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; eight units per diode unit
xbias_wide_12 bias_p bias_n bias_source VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; eight units per diode unit
xbias_wide_13 bias_p bias_n bias_source VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; eight units per diode unit
xbias_wide_14 bias_p bias_n bias_source VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; eight units per diode unit
xbias_wide_15 bias_p bias_n bias_source VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; eight units per diode unit
xbias_wide_16 bias_p bias_n bias_source VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; eight units per diode unit
xbias_resistor bias_source VDD VSS VSS sg13_lv_nmos w=0.15u l=7.7u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; triode, about 160 kohm at tt
xbias_mirror_1 bias_n bias_p VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long for output resistance
xbias_mirror_2 bias_n bias_p VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long for output resistance
xbias_load_1 bias_p bias_p VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the mirror
xbias_load_2 bias_p bias_p VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the mirror

* start-up out of the zero-current state
xstart_pullup startup VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; about 0.15 uA, loses to the sense device
xstart_sense startup bias_n VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pulls startup to ground once bias flows
xstart_kick bias_p startup VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, off in operation

* mid-rail reference
* Each divider device has its well tied to its own source, so the two are
* identical and middle sits at VDD/2 without body-effect error.
xmiddle_high middle middle VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; about 0.3 uA at tt
xmiddle_low VSS VSS middle middle sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; same as the upper device
xmiddle_cap middle VSS cap_cmim w=4u l=4u ; holds middle against follower coupling

* starved rails of the first stage
* The rails sit one weak-inversion gate voltage either side of middle, so the
* input devices carry the follower current density when IN equals middle.
* Six times the bias current feeds each rail, and that current sets how fast
* the first stage slews after a large input step.
xrail_source_1 rail_high bias_p VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bias unit
xrail_source_2 rail_high bias_p VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bias unit
xrail_source_3 rail_high bias_p VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bias unit
xrail_source_4 rail_high bias_p VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bias unit
xrail_source_5 rail_high bias_p VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bias unit
xrail_source_6 rail_high bias_p VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bias unit
xrail_source_7 rail_high bias_p VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bias unit
xrail_source_8 rail_high bias_p VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bias unit
xrail_source_9 rail_high bias_p VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bias unit
xrail_source_10 rail_high bias_p VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bias unit
xrail_source_11 rail_high bias_p VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bias unit
xrail_source_12 rail_high bias_p VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bias unit
xrail_sink_1 rail_low bias_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bias unit
xrail_sink_2 rail_low bias_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bias unit
xrail_sink_3 rail_low bias_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bias unit
xrail_sink_4 rail_low bias_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bias unit
xrail_sink_5 rail_low bias_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bias unit
xrail_sink_6 rail_low bias_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bias unit
xrail_sink_7 rail_low bias_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bias unit
xrail_sink_8 rail_low bias_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bias unit
xrail_sink_9 rail_low bias_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bias unit
xrail_sink_10 rail_low bias_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bias unit
xrail_sink_11 rail_low bias_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bias unit
xrail_sink_12 rail_low bias_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bias unit
xrail_high_follower VSS middle rail_high VDD sg13_lv_pmos w=9u l=0.5u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u ; takes most of the source current
xrail_low_follower VDD middle rail_low VSS sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; takes most of the sink current

* first stage, three units a side
xfirst_p1 first IN rail_high VDD sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pmos unit
xfirst_p2 first IN rail_high VDD sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pmos unit
xfirst_p3 first IN rail_high VDD sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pmos unit
xfirst_n1 first IN rail_low VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nmos unit, area for matching
xfirst_n2 first IN rail_low VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nmos unit
xfirst_n3 first IN rail_low VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nmos unit

* dither legs
* Each leg is three units in series behind a switch, so it carries about a
* ninth of the main current and the threshold moves by n*kT/q*ln(1+1/9)
* weighted by the side. The pmos leg units are 10 % narrower to trim the
* step to 3.7 mV at tt.
xup_invert up_inverted DITHER_UP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xup_invert_p up_inverted DITHER_UP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xup_switch up_leg_1 up_inverted rail_high VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drop well below nUt
xup_leg_1 up_leg_2 IN up_leg_1 VDD sg13_lv_pmos w=1.35u l=0.5u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u ; trimmed unit
xup_leg_2 up_leg_3 IN up_leg_2 VDD sg13_lv_pmos w=1.35u l=0.5u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u ; trimmed unit
xup_leg_3 first IN up_leg_3 VDD sg13_lv_pmos w=1.35u l=0.5u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u ; trimmed unit
xdown_switch down_leg_1 DITHER_DOWN rail_low VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drop well below nUt
xdown_leg_1 down_leg_2 IN down_leg_1 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nmos unit
xdown_leg_2 down_leg_3 IN down_leg_2 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nmos unit
xdown_leg_3 first IN down_leg_3 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; nmos unit

* first-stage load
* A diode-connected inverter on the same rails holds the first stage to a gain
* of about five, which keeps its swing small and its recovery short.
xfirst_load_p first first rail_high VDD sg13_lv_pmos w=0.75u l=0.5u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; half a unit
xfirst_load_n first first rail_low VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half a unit

* three inverters to OUT
* The second inverter sits in its linear region whenever IN is within a few
* mV of the threshold, so it is narrow to bound its crowbar current.
xsecond_p second first VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; trip at middle, small gate on first
xsecond_n second first VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrow and long
xthird_p third second VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; bounds crowbar current
xthird_n third second VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; bounds crowbar current
xout_p OUT third VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives the flip-flop input
xout_n OUT third VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives the flip-flop input

* wire loads
cbias_n bias_n VSS 6.5f ; 31 gates
cbias_p bias_p VSS 3.5f ; 16 gates
cbias_source bias_source VSS 0.5f ; no gate
cstartup startup VSS 0.5f ; 1 gate
cmiddle middle VSS 0.9f ; 3 gates
crail_high rail_high VSS 0.5f ; no gate
crail_low rail_low VSS 0.5f ; no gate
cfirst first VSS 1.1f ; 4 gates
csecond second VSS 0.7f ; 2 gates
cthird third VSS 0.7f ; 2 gates
cup_inverted up_inverted VSS 0.5f ; 1 gate
cup_leg_1 up_leg_1 VSS 0.5f ; no gate
cup_leg_2 up_leg_2 VSS 0.5f ; no gate
cup_leg_3 up_leg_3 VSS 0.5f ; no gate
cdown_leg_1 down_leg_1 VSS 0.5f ; no gate
cdown_leg_2 down_leg_2 VSS 0.5f ; no gate
cdown_leg_3 down_leg_3 VSS 0.5f ; no gate

.ends pledith_comparator
