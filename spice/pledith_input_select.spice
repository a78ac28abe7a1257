.subckt pledith_input_select VIN TEST_SELECT VSAMPLE VDD VSS

* select complement
xm1 test_b TEST_SELECT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, static
xm2 test_b TEST_SELECT VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ twice n

* At ss_1v08_m20c neither device of a gate at mid-rail is above threshold. The
* width brings the on-resistance there to about 5 kohm, so the sampling charge
* settles well inside phase 1 from either rail.
xm3 VIN test_b VSAMPLE VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 5 kohm at mid-rail, ss_1v08_m20c
xm4 VIN TEST_SELECT VSAMPLE VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 5 kohm at mid-rail, ss_1v08_m20c

* The divider has its own switch to VSAMPLE. Left on VSAMPLE, the distributed
* capacitance of the resistors gave a slow tail in normal operation.
xm5 divider TEST_SELECT VSAMPLE VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ same as the input switch
xm6 divider test_b VSAMPLE VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ same as the input switch

* mid-rail divider, no current in normal operation
xm7 divider_top test_b VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ on-resistance matched to m8
xr1 divider_top divider VSS rppd w=0.5u l=120u  $ 62 kohm, above 50 kohm at bcs
xr2 divider divider_bottom VSS rppd w=0.5u l=120u  $ 62 kohm, above 50 kohm at bcs
xm8 divider_bottom TEST_SELECT VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ on-resistance matched to m7
xc1 divider VSS cap_cmim w=3.65u l=3.65u  $ one unit, larger ones do not recover within a clock

* wire loads
cw_test_b test_b VSS 0.9f  $ three gates
cw_divider divider VSS 0.5f  $ no gate
cw_divider_top divider_top VSS 0.5f  $ no gate
cw_divider_bottom divider_bottom VSS 0.5f  $ no gate
.ends
