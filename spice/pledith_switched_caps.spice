.subckt pledith_switched_caps VSAMPLE X OUT F FB_HIGH_B FB_LOW P1 P1B P1D P1DB P2 P2B VDD VSS

* capacitors, one unit for Cs and five for Ci, top plates on X
xcs X plate cap_cmim w=3.65u l=3.65u
xci1 X F cap_cmim w=3.65u l=3.65u
xci2 X F cap_cmim w=3.65u l=3.65u
xci3 X F cap_cmim w=3.65u l=3.65u
xci4 X F cap_cmim w=3.65u l=3.65u
xci5 X F cap_cmim w=3.65u l=3.65u

* sampling switch
* sized to settle the plate within phase 1 at ss with VSAMPLE at mid-rail, where both devices
* are near threshold; it opens after X is isolated, so its charge stays on the plate
xmsample_n plate P1D VSAMPLE VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsample_p plate P1DB VSAMPLE VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* feedback switches, rail to the plate in well under 1 ns
xmhigh plate FB_HIGH_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlow plate FB_LOW VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* auto-zero switch, bootstrapped
* The capacitor charges to VDD while the switch is off and then sits between OUT and the gate,
* so the gate rides about 0.8 VDD above OUT. No device sees more than VDD between its drain, gate
* and source. The boost node, its n-well and the gates it drives rise above VDD against the
* substrate, which the channel and the well junction carry.
* The base is reset in the other phase (P2), never while the switch may still conduct.
* The lift device's gate is driven by clocked devices alone. A keeper controlled by the switch
* gate formed a latch inside the boost domain, which ngspice's Newton iterations could run away
* with (design failure note 'Newton runaway in the bootstrap keeper').
* about 90 fF, large against the 10 fF of drawn wiring that the boost and gate nodes share it
* with, which at 47 fF left the switches too weak to settle at ss_1v08_m20c
xcb_autozero autozero_boost autozero_base cap_cmim w=7.5u l=7.5u
* minimum devices, none carries more than the gate charge
xmautozero_charge autozero_boost autozero_gate VDD autozero_boost sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmautozero_reset autozero_base P2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmautozero_lift autozero_gate autozero_hold autozero_boost autozero_boost sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* the park device holds the lift device off while the boost node sits at VDD
xmautozero_park autozero_hold P1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmautozero_release autozero_hold P1 autozero_base VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmautozero_follow autozero_base autozero_gate OUT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* the guard device, gate at VDD, keeps the gate pull-down within VDD while the gate is boosted
xmautozero_guard autozero_gate VDD autozero_mid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmautozero_off autozero_mid P1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* main switch, the smallest that keeps its pole well above the loop crossover at ss
xmautozero X autozero_gate OUT VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* transfer switch, bootstrapped, the same circuit with the phases exchanged
* There is no dummy on F. Clocked from VDD with F at its source and drain, a dummy takes a channel
* charge that moves with the state, which leaked state at every corner and most at ss, where it
* sits at its threshold. The F-side charge of this switch is held against the X-side charge of
* the auto-zero switch instead, by its width (design failure note 'Transfer dummy on the state').
xcb_transfer transfer_boost transfer_base cap_cmim w=7.5u l=7.5u
xmtransfer_charge transfer_boost transfer_gate VDD transfer_boost sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtransfer_reset transfer_base P1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtransfer_lift transfer_gate transfer_hold transfer_boost transfer_boost sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtransfer_park transfer_hold P2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtransfer_release transfer_hold P2 transfer_base VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmtransfer_follow transfer_base transfer_gate OUT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtransfer_guard transfer_gate VDD transfer_mid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtransfer_off transfer_mid P2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtransfer F transfer_gate OUT VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ F-side charge against the auto-zero switch, set on the extracted nodes

.ends pledith_switched_caps
