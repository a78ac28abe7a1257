.subckt pledith_comparator IN OUT DITHER_UP DITHER_DOWN VDD VSS

* beta multiplier
* The wide device runs at an eighth of the diode's current density, so the bias current is
* n*Ut*ln(8) over the triode resistor, about 0.5 uA at tt. Every ratio is a count of fingers
* of one width, so narrow-width effects cancel.
xbias_diode bias_n bias_n VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; two units, weak inversion
xbias_wide bias_p bias_n bias_source VSS sg13_lv_nmos w=16u l=0.5u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u ; eight times the diode
xbias_resistor bias_source VDD VSS VSS sg13_lv_nmos w=0.15u l=7.7u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; triode, about 160 kohm at tt
xbias_mirror bias_n bias_p VDD VDD sg13_lv_pmos w=1u l=2u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u ; long for output resistance
xbias_load bias_p bias_p VDD VDD sg13_lv_pmos w=1u l=2u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u ; matches the mirror

* start-up
xstart_pullup startup VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; about 0.15 uA, loses to the sense device
xstart_sense startup bias_n VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; holds startup at ground once bias flows
xstart_kick bias_p startup VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, off in operation

* mid-rail reference
xmiddle_high middle middle VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 2.7 uA at tt, recovers within 2 ns
xmiddle_low VSS VSS middle middle sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; well on its own source, so no body effect against the upper device
xmiddle_cap middle VSS cap_cmim w=6u l=6u ; about 55 fF against follower coupling

* rail bias diodes
* The rail sources and sinks take their gates from local diodes. Charge coupled through their
* drains when a rail jumps then settles in about a nanosecond and never reaches the beta
* multiplier, which recovers far more slowly.
xrail_bias_feed_n rail_bias_n bias_p VDD VDD sg13_lv_pmos w=1u l=2u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u ; two bias units
xrail_bias_diode_n rail_bias_n rail_bias_n VSS VSS sg13_lv_nmos w=0.6u l=0.3u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u ; small gate, fast node
xrail_bias_feed_p rail_bias_p bias_n VSS VSS sg13_lv_nmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; two bias units
xrail_bias_diode_p rail_bias_p rail_bias_p VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u ; small gate, fast node

* starved rails
* Far from the threshold the input device on one side takes the whole rail current and its
* rail follows IN, so no charge moves onto the floating state.
xrail_source rail_high rail_bias_p VDD VDD sg13_lv_pmos w=2.4u l=0.3u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u ; four times the diode, 2 to 3 uA at tt
xrail_sink rail_low rail_bias_n VSS VSS sg13_lv_nmos w=2.4u l=0.3u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u ; four times the diode, 2 to 3 uA at tt
xrail_high_follower VSS middle rail_high VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; sets the pmos input density
xrail_low_follower VDD middle rail_low VSS sg13_lv_nmos w=1.7u l=0.5u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u ; sets the nmos input density

* first stage
xfirst_p first IN rail_high VDD sg13_lv_pmos w=3.2u l=0.5u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u ; four units, small gate against kickback
xfirst_n first IN rail_low VSS sg13_lv_nmos w=2.4u l=1.2u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u ; four units, long for matching

* pmos dither leg
* Two series units against the four first-stage units carry an eighth of the main current, and
* they are trimmed about 12 % narrower. That sets the step near 4.4 mV at tt rather than the
* 3.7 mV of the loop equation, so the cold and the fast corner sit about equally far inside the
* window in units of their mismatch sigma. With DITHER_UP low both ends of the leg are parked at
* VSS, so its channel never inverts and no leg node floats.
xup_invert up_inverted DITHER_UP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xup_invert_p up_inverted DITHER_UP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xup_source_switch up_source up_inverted rail_high VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drop well below nUt
xup_source_park up_source up_inverted VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum
xup_leg_1 up_middle IN up_source VDD sg13_lv_pmos w=0.70u l=0.5u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; trimmed unit
xup_leg_2 up_drain IN up_middle VDD sg13_lv_pmos w=0.70u l=0.5u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; trimmed unit
* a transmission gate, because one device near mid-rail has no overdrive at ss
xup_drain_switch_p first up_inverted up_drain VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, carries tens of nA
xup_drain_switch_n first DITHER_UP up_drain VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, carries tens of nA
xup_drain_park up_drain up_inverted VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum

* nmos dither leg, parked at VDD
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
* load rail bias diodes
* The load rails carry twice the first cut's current, because the second stage slews on their
* followers and the drawn wiring on second left 2 mV unresolved in phase 1 at the slow corner.
* Their feeds take their gates from local diodes, mirrored from the rail bias diodes, because
* the feeds' drains swing with every decision and, tied to the beta multiplier, pulled every
* current for nanoseconds into the float at ff.
xload_bias_source load_bias_n rail_bias_p VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; half the rail bias diode, one bias unit
xload_bias_diode_n load_bias_n load_bias_n VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small gate, fast node
xload_bias_sink load_bias_p rail_bias_n VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; half the rail bias diode, one bias unit
xload_bias_diode_p load_bias_p load_bias_p VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small gate, fast node
xload_low_feed load_low_gate load_bias_p VDD VDD sg13_lv_pmos w=1.2u l=0.3u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u ; four times the diode, four bias units
xload_low_follower load_low_gate middle load_low VSS sg13_lv_nmos w=0.45u l=0.25u ng=3 as=0.108p ad=0.108p ps=2.04u pd=2.04u ; three nmos load units, each carries a third of the feed
xload_low_sink load_low load_low_gate VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sinks the whole rail current
xload_high_feed load_high_gate load_bias_n VSS VSS sg13_lv_nmos w=1.2u l=0.3u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u ; four times the diode, four bias units
xload_high_follower load_high_gate middle load_high VDD sg13_lv_pmos w=0.9u l=0.25u ng=3 as=0.216p ad=0.216p ps=2.64u pd=2.64u ; three pmos load units, each carries a third of the feed
xload_high_source load_high load_high_gate VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sources the whole rail current

* first-stage load
xload_p first first load_high VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pmos load unit, holds the stage gain near three
xload_n first first load_low VSS sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; nmos load unit

* second stage, a replica of the load
* It trips where the load is balanced, so the input pair carries equal currents at the
* threshold and the step scales with kT/q at every corner.
xsecond_p second first load_high VDD sg13_lv_pmos w=0.9u l=0.25u ng=3 as=0.216p ad=0.216p ps=2.64u pd=2.64u ; three pmos load units
xsecond_n second first load_low VSS sg13_lv_nmos w=0.45u l=0.25u ng=3 as=0.108p ad=0.108p ps=2.04u pd=2.04u ; three nmos load units

* output inverters
xthird_p third second VDD VDD sg13_lv_pmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small gate on second
xthird_n third second VSS VSS sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; small gate on second
xout_p OUT third VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives the flip-flop input
xout_n OUT third VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives the flip-flop input

.ends pledith_comparator
