.subckt pledith_comparator IN OUT DITHER_UP DITHER_DOWN VDD VSS

* weak-inversion beta multiplier, bias current nUt*ln(8)/R, about 0.5 uA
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
* identical and middle sits at VDD/2 without body-effect error. About 2.7 uA
* flows at tt, so middle recovers within a nanosecond or two from the charge
* that the followers couple into it when the rails move.
xmiddle_high middle middle VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; low impedance for fast recovery
xmiddle_low VSS VSS middle middle sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same as the upper device
xmiddle_cap middle VSS cap_cmim w=6u l=6u ; about 55 fF against follower coupling

* local bias for the rail currents
* The rail sources and sinks take their gates from diodes of their own, fed by
* one mirror stage. The rails jump by up to about 0.2 V when IN is far from the
* threshold, and the charge that couples through the drains then settles in
* these diodes within about a nanosecond instead of in the beta multiplier,
* which recovers far more slowly.
xrail_bias_feed_n_1 rail_bias_n bias_p VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bias unit
xrail_bias_feed_n_2 rail_bias_n bias_p VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bias unit
xrail_bias_diode_n_1 rail_bias_n rail_bias_n VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small gate, fast node
xrail_bias_diode_n_2 rail_bias_n rail_bias_n VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small gate, fast node
xrail_bias_feed_p_1 rail_bias_p bias_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bias unit
xrail_bias_feed_p_2 rail_bias_p bias_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bias unit
xrail_bias_diode_p_1 rail_bias_p rail_bias_p VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small gate, fast node
xrail_bias_diode_p_2 rail_bias_p rail_bias_p VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small gate, fast node

* starved rails of the first stage
* The rails sit one weak-inversion gate voltage either side of middle, so the
* input devices carry the follower current density when IN equals middle.
* Each rail gets four times its diode current, 2 to 3 uA at tt. With IN far
* from the threshold the input device on that side takes all of it and its
* rail follows IN. The rail then has a defined voltage and current, and
* nothing moves while the state floats.
xrail_source_1 rail_high rail_bias_p VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode unit
xrail_source_2 rail_high rail_bias_p VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode unit
xrail_source_3 rail_high rail_bias_p VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode unit
xrail_source_4 rail_high rail_bias_p VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode unit
xrail_source_5 rail_high rail_bias_p VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode unit
xrail_source_6 rail_high rail_bias_p VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode unit
xrail_source_7 rail_high rail_bias_p VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode unit
xrail_source_8 rail_high rail_bias_p VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode unit
xrail_sink_1 rail_low rail_bias_n VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode unit
xrail_sink_2 rail_low rail_bias_n VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode unit
xrail_sink_3 rail_low rail_bias_n VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode unit
xrail_sink_4 rail_low rail_bias_n VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode unit
xrail_sink_5 rail_low rail_bias_n VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode unit
xrail_sink_6 rail_low rail_bias_n VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode unit
xrail_sink_7 rail_low rail_bias_n VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode unit
xrail_sink_8 rail_low rail_bias_n VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode unit
xrail_high_follower VSS middle rail_high VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; sets the pmos input density
xrail_low_follower VDD middle rail_low VSS sg13_lv_nmos w=1.7u l=0.5u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u ; sets the nmos input density

* first stage, four units a side
xfirst_p1 first IN rail_high VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; pmos unit
xfirst_p2 first IN rail_high VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; pmos unit
xfirst_p3 first IN rail_high VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; pmos unit
xfirst_p4 first IN rail_high VDD sg13_lv_pmos w=0.8u l=0.5u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; pmos unit
xfirst_n1 first IN rail_low VSS sg13_lv_nmos w=0.6u l=1.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; nmos unit, long for matching
xfirst_n2 first IN rail_low VSS sg13_lv_nmos w=0.6u l=1.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; nmos unit
xfirst_n3 first IN rail_low VSS sg13_lv_nmos w=0.6u l=1.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; nmos unit
xfirst_n4 first IN rail_low VSS sg13_lv_nmos w=0.6u l=1.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; nmos unit

* pmos dither leg
* Two units in series against four in parallel carry an eighth of the main
* current, and the units are trimmed about 12 % narrower, which sets the step
* near 4.4 mV at tt. The plan's 3.7 mV leaves the cold corner 0.2 mV above the
* 2.5 mV floor, less than the leg mismatch takes; 4.4 mV puts the cold and the
* fast corner about equally far from the window in mismatch sigma. The leg has a
* switch at each end. When DITHER_UP is low, both
* ends are parked at VSS, so the leg channel never inverts and couples IN only
* to ground, and no leg node is left floating near the rail.
xup_invert up_inverted DITHER_UP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xup_invert_p up_inverted DITHER_UP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xup_source_switch up_source up_inverted rail_high VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drop well below nUt
xup_source_park up_source up_inverted VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xup_leg_1 up_middle IN up_source VDD sg13_lv_pmos w=0.70u l=0.5u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; trimmed unit
xup_leg_2 up_drain IN up_middle VDD sg13_lv_pmos w=0.70u l=0.5u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; trimmed unit
* the drain switch is a transmission gate, because a single device near mid-rail has no overdrive at ss
xup_drain_switch_p first up_inverted up_drain VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, carries tens of nA
xup_drain_switch_n first DITHER_UP up_drain VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, carries tens of nA
xup_drain_park up_drain up_inverted VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum

* nmos dither leg, parked at VDD when DITHER_DOWN is low
* Every switch of this leg takes its gate from the local pair below, so
* DITHER_DOWN reaches one inverter only.
xdown_invert down_inverted DITHER_DOWN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xdown_invert_p down_inverted DITHER_DOWN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xdown_enable down_enabled down_inverted VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xdown_enable_p down_enabled down_inverted VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xdown_source_switch down_source down_enabled rail_low VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drop well below nUt
xdown_source_park down_source down_enabled VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xdown_leg_1 down_middle IN down_source VSS sg13_lv_nmos w=0.53u l=1.2u ng=1 as=0.1802p ad=0.1802p ps=1.74u pd=1.74u ; trimmed unit
xdown_leg_2 down_drain IN down_middle VSS sg13_lv_nmos w=0.53u l=1.2u ng=1 as=0.1802p ad=0.1802p ps=1.74u pd=1.74u ; trimmed unit
xdown_drain_switch_n first down_enabled down_drain VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, carries tens of nA
xdown_drain_switch_p first down_inverted down_drain VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, carries tens of nA
xdown_drain_park down_drain down_enabled VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum

* load rails
* The first-stage load sits on its own rails, each held by a flipped voltage
* follower that sinks or sources whatever the load passes. The follower
* devices are three load units, so at the balance point each load unit
* carries a third of the feed current, whatever the corner.
xload_low_feed_1 load_low_gate bias_p VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bias unit
xload_low_feed_2 load_low_gate bias_p VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; bias unit
xload_low_follower_1 load_low_gate middle load_low VSS sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; nmos load unit
xload_low_follower_2 load_low_gate middle load_low VSS sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; nmos load unit
xload_low_follower_3 load_low_gate middle load_low VSS sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; nmos load unit
xload_low_sink load_low load_low_gate VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sinks the full rail current
xload_high_feed_1 load_high_gate bias_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bias unit
xload_high_feed_2 load_high_gate bias_n VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bias unit
xload_high_follower_1 load_high_gate middle load_high VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pmos load unit
xload_high_follower_2 load_high_gate middle load_high VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pmos load unit
xload_high_follower_3 load_high_gate middle load_high VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pmos load unit
xload_high_source load_high load_high_gate VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sources the full rail current

* first-stage load
* A diode-connected inverter holds the first stage to a gain of about three,
* so its output settles within a few nanoseconds and stays within about
* 0.2 V of its balance point. It is not limited, so the input device takes
* the whole rail current when IN is far from the threshold.
xload_p first first load_high VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pmos load unit
xload_n first first load_low VSS sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; nmos load unit

* second stage
* Three copies of the load units on the load rails. Its trip point is the
* point where the load is balanced, so the input pair carries equal currents
* at the threshold at every corner and the step scales with kT/q.
xsecond_p1 second first load_high VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pmos load unit
xsecond_p2 second first load_high VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pmos load unit
xsecond_p3 second first load_high VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pmos load unit
xsecond_n1 second first load_low VSS sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; nmos load unit
xsecond_n2 second first load_low VSS sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; nmos load unit
xsecond_n3 second first load_low VSS sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; nmos load unit

* third stage and output
xthird_p third second VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small gate on second
xthird_n third second VSS VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; small gate on second
xout_p OUT third VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives the flip-flop input
xout_n OUT third VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives the flip-flop input

* wire loads
cbias_n bias_n VSS 4.9f ; 23 gates
cbias_p bias_p VSS 1.9f ; 8 gates
cbias_source bias_source VSS 0.5f ; no gate
cstartup startup VSS 0.5f ; 1 gate
cmiddle middle VSS 2.1f ; 9 gates
crail_bias_n rail_bias_n VSS 2.3f ; 10 gates
crail_bias_p rail_bias_p VSS 2.3f ; 10 gates
crail_high rail_high VSS 0.5f ; no gate
crail_low rail_low VSS 0.5f ; no gate
cfirst first VSS 1.9f ; 8 gates
csecond second VSS 0.7f ; 2 gates
cthird third VSS 0.7f ; 2 gates
cup_inverted up_inverted VSS 1.1f ; 4 gates
cup_source up_source VSS 0.5f ; no gate
cup_middle up_middle VSS 0.5f ; no gate
cup_drain up_drain VSS 0.5f ; no gate
cdown_inverted down_inverted VSS 0.9f ; 3 gates
cdown_enabled down_enabled VSS 1.1f ; 4 gates
cdown_source down_source VSS 0.5f ; no gate
cdown_middle down_middle VSS 0.5f ; no gate
cdown_drain down_drain VSS 0.5f ; no gate
cload_low_gate load_low_gate VSS 0.5f ; 1 gate
cload_high_gate load_high_gate VSS 0.5f ; 1 gate
cload_low load_low VSS 0.5f ; no gate
cload_high load_high VSS 0.5f ; no gate

.ends pledith_comparator
