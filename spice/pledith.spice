.subckt pledith VIN CLK RESET_N TEST DITHER_ENABLE BIT
+ COUNT_10 COUNT_9 COUNT_8 COUNT_7 COUNT_6 COUNT_5 COUNT_4 COUNT_3 COUNT_2 COUNT_1 COUNT_0 COUNT_VALID VDD VSS

* analog path
xselect VIN test_select vsample VDD VSS pledith_input_select
xintegrator vsample f fb_high_b fb_low p1 p1b p1d p1db p2 p2b VDD VSS pledith_integrator
xcomparator f decision dither_up dither_down VDD VSS pledith_comparator
xflipflop decision p1 p2 BIT fb_high_b fb_low VDD VSS pledith_flipflop

* clocks
xphases CLK p1 p1b p1d p1db p2 p2b VDD VSS pledith_phase_generator
* the logic clock tree hangs on this buffer, not on P2 itself, to keep the edge of P2 at the switches sharp
xlogic_clock logic_clock p2 VDD VSS sg13g2_buf_2

* control logic, clocked by P2
xcontrol logic_clock RESET_N TEST DITHER_ENABLE BIT dither_up dither_down test_select
+ COUNT_10 COUNT_9 COUNT_8 COUNT_7 COUNT_6 COUNT_5 COUNT_4 COUNT_3 COUNT_2 COUNT_1 COUNT_0 COUNT_VALID VDD VSS pledith_control

* wire loads, estimated from the floorplan: core nets short, logic nets across the standard-cell rows
cw_vsample vsample VSS 1f
cw_f f VSS 0.5f
cw_decision decision VSS 0.5f
cw_fb_high_b fb_high_b VSS 1f
cw_fb_low fb_low VSS 1f
cw_p1 p1 VSS 2f
cw_p1b p1b VSS 1f
cw_p1d p1d VSS 1f
cw_p1db p1db VSS 1f
cw_p2 p2 VSS 2f
cw_p2b p2b VSS 1f
cw_logic_clock logic_clock VSS 10f
cw_dither_up dither_up VSS 3f
cw_dither_down dither_down VSS 3f
cw_test_select test_select VSS 3f
cw_bit BIT VSS 3f
.ends pledith
