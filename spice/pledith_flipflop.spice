.subckt pledith_flipflop D P1 P2 BIT FB_HIGH_B FB_LOW VDD VSS

* clock complement
xm1 p1_b P1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, six gates
xm2 p1_b P1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ twice n for equal edges

* Both latches are clocked inverters rather than transmission gates. While P1
* and its local complement overlap, each can only pull one way, so D never
* races through to BIT. In every stack the clocked device sits at the rail and
* the data device at the output. With the clocked device at the output, a data
* edge on a closed stack drove the inner node past the rail in ngspice's Newton
* iterations, which turned the clocked device on into the held node and ended
* the run in NaN (design failure note 'Transient runs stopped with timestep too
* small'). Between the rail and
* the data device, an inner node pushed past the rail turns the clocked device
* on towards that rail instead.

* master, open while P1 is high
xm5 master_pu p1_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum stack, clock at the rail
xm6 master_b D master_pu VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum stack, data at the output
xm7 master_b D master_pd VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum stack, data at the output
xm8 master_pd P1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum stack, clock at the rail
xm9 master master_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
xm10 master master_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum
xm11 master_kpu P1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, only holds the node
xm12 master_b master master_kpu VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, only holds the node
xm13 master_b master master_kpd VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ keeper, only holds the node
xm14 master_kpd p1_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ keeper, only holds the node

* slave, open while P1 is low
xm15 slave_pu P1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum stack, clock at the rail
xm16 slave master_b slave_pu VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum stack, data at the output
xm17 slave master_b slave_pd VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum stack, data at the output
xm18 slave_pd p1_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum stack, clock at the rail
xm19 slave_b slave VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
xm20 slave_b slave VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum
xm21 slave_kpu p1_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, only holds the node
xm22 slave slave_b slave_kpu VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ keeper, only holds the node
xm23 slave slave_b slave_kpd VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ keeper, only holds the node
xm24 slave_kpd P1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ keeper, only holds the node

* output
xm25 BIT slave_b VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u  $ logic input, wire and four gates
xm26 BIT slave_b VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u  $ logic input, wire and four gates

* feedback enable
* A nor latch is set by P2 and cleared by a late copy of P1, so the feedback switches hold the plate
* from P2 rising until the auto-zero switch has closed in the next phase 1. Released together with
* the transfer switch, their charge on the plate would reach F through Cs and depend on BIT.
* In each series pmos pair the latch's own feedback sits at the rail and the outside input (clear
* or P2) at the output, for the same reason as in the clocked inverters above.
xm3 clear p1_b VSS VSS sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ clears after the auto-zero gate is up
xm4 clear p1_b VDD VDD sg13_lv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ clears after the auto-zero gate is up
xm35 enable clear VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
xm36 enable enable_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
xm37 enable_pu enable_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, rises as fast as it falls
xm38 enable clear enable_pu VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, rises as fast as it falls
xm39 enable_b P2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
xm40 enable_b enable VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
xm41 enable_b_pu enable VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, rises as fast as it falls
xm42 enable_b P2 enable_b_pu VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, rises as fast as it falls

* high switch driver, low for BIT and enable
xm27 FB_HIGH_B BIT high_pd VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ stack, switch gate down in 100 ps
xm28 high_pd enable VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ stack, switch gate down in 100 ps
xm29 FB_HIGH_B BIT VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ turns the switch off
xm30 FB_HIGH_B enable VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ turns the switch off

* low switch driver, high for not BIT and enable
xm31 low_pu BIT VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ stack, switch gate up in 100 ps
xm32 FB_LOW enable_b low_pu VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ stack, switch gate up in 100 ps
xm33 FB_LOW BIT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ turns the switch off
xm34 FB_LOW enable_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ turns the switch off

* wire loads
cw_p1_b p1_b VSS 1.5f  $ six gates
cw_clear clear VSS 0.7f  $ two gates
cw_enable enable VSS 1.1f  $ four gates
cw_enable_b enable_b VSS 1.1f  $ four gates
cw_enable_pu enable_pu VSS 0.5f  $ stack
cw_enable_b_pu enable_b_pu VSS 0.5f  $ stack
cw_master_pu master_pu VSS 0.5f  $ stack
cw_master_pd master_pd VSS 0.5f  $ stack
cw_master_b master_b VSS 1.1f  $ four gates
cw_master master VSS 0.7f  $ two gates
cw_master_kpu master_kpu VSS 0.5f  $ stack
cw_master_kpd master_kpd VSS 0.5f  $ stack
cw_slave_pu slave_pu VSS 0.5f  $ stack
cw_slave_pd slave_pd VSS 0.5f  $ stack
cw_slave slave VSS 0.7f  $ two gates
cw_slave_b slave_b VSS 1.1f  $ four gates
cw_slave_kpu slave_kpu VSS 0.5f  $ stack
cw_slave_kpd slave_kpd VSS 0.5f  $ stack
cw_high_pd high_pd VSS 0.5f  $ stack
cw_low_pu low_pu VSS 0.5f  $ stack
.ends
