.subckt pledith_phase_generator CLK P1 P1B P1D P1DB P2 P2B VDD VSS

* clock complement
xm1 clk_b CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
xm2 clk_b CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ twice n for equal edges

* phase 1 nor, released by P2 low
xm3 p1_nor clk_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
xm4 p1_nor p2_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
xm5 p1_stack p2_late VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, rises as fast as it falls
xm6 p1_nor clk_b p1_stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, rises as fast as it falls

* phase 1 buffers
xm7 p1_pre p1_nor VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ predriver
xm8 p1_pre p1_nor VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ predriver
xm9 P1 p1_pre VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 20 fF in about 100 ps
xm10 P1 p1_pre VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ 20 fF in about 100 ps
xm11 P1B P1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 20 fF in about 100 ps
xm12 P1B P1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ 20 fF in about 100 ps

* P1D lags P1, so the sampling switch opens well after the auto-zero switch and closes only
* after the feedback switches have let go of the plate.
xm13 p1_delay P1B VSS VSS sg13_lv_nmos w=0.3u l=1.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ lag of P1D behind P1
xm14 p1_delay P1B VDD VDD sg13_lv_pmos w=0.6u l=1.6u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ lag of P1D behind P1
xm33 p1d_pre p1_delay VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ predriver
xm34 p1d_pre p1_delay VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ predriver

* The sampling switch is closed slowly (weak P1D pull-up and P1DB pull-down)
* while the auto-zero loop is closed, so the amplifier can follow the plate. A fast edge kicks X,
* and F with it, past the rails at 10 % and 90 % of full scale. The opening edges stay fast.
xm35 P1D p1d_pre VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ opens the sampling switch in 100 ps
xm36 P1D p1d_pre VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ slow closing edge
xm15 P1DB P1D VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ slow closing edge
xm16 P1DB P1D VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ opens the sampling switch in 100 ps

* phase 2 nor, released by P1D low
xm17 p2_nor CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
xm18 p2_nor P1D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
xm19 p2_stack P1D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, rises as fast as it falls
xm20 p2_nor CLK p2_stack VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, rises as fast as it falls

* The two long-channel stages set the 0.5 ns to 1.5 ns gap from P1D falling to
* P2 rising. Their delay spreads less over the corners than that of short devices.
xm21 p2_delay1 p2_nor VSS VSS sg13_lv_nmos w=0.3u l=0.9u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ gap, 0.8 ns at tt
xm22 p2_delay1 p2_nor VDD VDD sg13_lv_pmos w=0.6u l=0.9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ gap, 0.8 ns at tt
xm23 p2_delay2 p2_delay1 VSS VSS sg13_lv_nmos w=0.3u l=0.9u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ gap, 0.8 ns at tt
xm24 p2_delay2 p2_delay1 VDD VDD sg13_lv_pmos w=0.6u l=0.9u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ gap, 0.8 ns at tt

* phase 2 buffers
xm25 p2_pre p2_delay2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ predriver
xm26 p2_pre p2_delay2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ predriver
xm27 P2 p2_pre VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 20 fF in about 100 ps
xm28 P2 p2_pre VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ 20 fF in about 100 ps
xm29 P2B P2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 20 fF in about 100 ps
xm30 P2B P2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ 20 fF in about 100 ps

* P1 waits for a late copy of P2B, so the transfer switch is fully off before the auto-zero
* switch closes. The gap from P2 falling to P1 rising must be at least 0.5 ns at every corner.
xm31 p2_hold1 P2B VSS VSS sg13_lv_nmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ gap, at least 0.5 ns at ff
xm32 p2_hold1 P2B VDD VDD sg13_lv_pmos w=0.6u l=0.8u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ gap, at least 0.5 ns at ff
xm37 p2_hold2 p2_hold1 VSS VSS sg13_lv_nmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ gap, at least 0.5 ns at ff
xm38 p2_hold2 p2_hold1 VDD VDD sg13_lv_pmos w=0.6u l=0.8u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ gap, at least 0.5 ns at ff
xm39 p2_late p2_hold2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
xm40 p2_late p2_hold2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum

* wire loads
cw_clk_b clk_b VSS 0.9f  $ four gates
cw_p1_nor p1_nor VSS 0.7f  $ two gates
cw_p1_stack p1_stack VSS 0.5f  $ stack
cw_p1_pre p1_pre VSS 0.7f  $ two gates
cw_p2_nor p2_nor VSS 0.7f  $ two gates
cw_p2_stack p2_stack VSS 0.5f  $ stack
cw_p2_delay1 p2_delay1 VSS 0.7f  $ two gates
cw_p2_delay2 p2_delay2 VSS 0.7f  $ two gates
cw_p2_pre p2_pre VSS 0.7f  $ two gates
cw_p2_late p2_late VSS 0.7f  $ two gates
cw_p2_hold1 p2_hold1 VSS 0.7f  $ two gates
cw_p2_hold2 p2_hold2 VSS 0.7f  $ two gates
cw_p1_delay p1_delay VSS 0.7f  $ two gates
cw_p1d_pre p1d_pre VSS 0.7f  $ two gates
.ends
