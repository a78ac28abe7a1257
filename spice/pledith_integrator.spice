.subckt pledith_integrator VSAMPLE F FB_HIGH_B FB_LOW P1 P1B P1D P1DB P2 P2B VDD VSS
xamplifier X OUT VDD VSS pledith_amplifier
xswitches VSAMPLE X OUT F FB_HIGH_B FB_LOW P1 P1B P1D P1DB P2 P2B VDD VSS pledith_switched_caps

* wire loads
* X reaches two gates and eleven plates or junctions across the capacitor array
cw_x X VSS 1.5f
* OUT reaches the capacitor array, four switch terminals and the compensation capacitor
cw_out OUT VSS 1.5f
.ends pledith_integrator
