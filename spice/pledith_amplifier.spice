.subckt pledith_amplifier IN OUT VDD VSS

* input pair
* xm1p about twice xm1n puts the trip point near mid-rail; both short for a small load on X
xm1n pmirror IN VSS VSS sg13_lv_nmos w=0.48u l=0.5u ng=1 as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
xm1p nmirror IN VDD VDD sg13_lv_pmos w=0.95u l=0.5u ng=1 as=0.323p ad=0.323p ps=2.58u pd=2.58u

* pmos mirror, self-biased cascode
* The wide, short cascode holds the bottom device near 0.1 V, enough to saturate it in weak
* inversion while it leaves room for xm1n at ff. The output is 0.35 of the diode, which keeps
* the pole of this slower mirror well above the loop crossover.
xmpd pdiode pmirror VDD VDD sg13_lv_pmos w=0.76u l=0.35u ng=1 as=0.2584p ad=0.2584p ps=2.2u pd=2.2u
xmpc pmirror pmirror pdiode VDD sg13_lv_pmos w=1.52u l=0.25u ng=1 as=0.5168p ad=0.5168p ps=3.72u pd=3.72u
xmpm pout pmirror VDD VDD sg13_lv_pmos w=0.27u l=0.35u ng=1 as=0.0918p ad=0.0918p ps=1.22u pd=1.22u
* longer than xmpc for output resistance
xmpo first pmirror pout VDD sg13_lv_pmos w=0.74u l=0.35u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

* nmos mirror, self-biased cascode, output 0.7 of the diode
xmnd ndiode nmirror VSS VSS sg13_lv_nmos w=0.53u l=0.35u ng=1 as=0.1802p ad=0.1802p ps=1.74u pd=1.74u
xmnc nmirror nmirror ndiode VSS sg13_lv_nmos w=1.52u l=0.25u ng=1 as=0.5168p ad=0.5168p ps=3.72u pd=3.72u
xmnm nout nmirror VSS VSS sg13_lv_nmos w=0.37u l=0.35u ng=1 as=0.1258p ad=0.1258p ps=1.42u pd=1.42u
xmno first nmirror nout VSS sg13_lv_nmos w=1.49u l=0.35u ng=1 as=0.5066p ad=0.5066p ps=3.66u pd=3.66u

* output inverter
* Each side is a self-cascode (a top device three times wider on the same gate), which holds the
* gain of this stage at the ends of the output range at ff, where a plain inverter nears triode.
* The widths set the current, 34 uA of the amplifier's 57 uA at tt. A wider inverter raises the
* second pole and shrinks the 1/gm term of the Miller zero at every corner; these widths, with
* the resistor and capacitor below, hold 45 deg in both loops from ss with best-case passives at
* 1.08 V to ff at 1.32 V and -20 C, where the auto-zero loop's crossover is four times higher.
xm2n outn first VSS VSS sg13_lv_nmos w=1.83u l=0.35u ng=1 as=0.6222p ad=0.6222p ps=4.34u pd=4.34u
xm2nt OUT first outn VSS sg13_lv_nmos w=5.49u l=0.2u ng=3 as=1.3176p ad=1.3176p ps=8.76u pd=8.76u
xm2p outp first VDD VDD sg13_lv_pmos w=6u l=0.35u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xm2pt OUT first outp VDD sg13_lv_pmos w=18u l=0.2u ng=6 as=4.32p ad=3.42p ps=28.24u pd=20.28u

* miller compensation
* The 14.6 kohm zero resistor is above 1/gm of the output inverter at every corner, so the zero
* sits in the left half-plane. A larger one lifts the crossover at ff, 1.32 V, -20 C into the
* switch and wiring poles (20.8 kohm left 24 deg there), a smaller one costs ss its margin.
* 43 fF sets the transfer loop's time constant near 2.5 ns at ss_1v08_m20c.
xrz first comp VSS rppd w=0.5u l=28u b=0
xcc OUT comp cap_cmim w=5.3u l=5.3u

.ends pledith_amplifier
