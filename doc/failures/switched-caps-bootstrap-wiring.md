# Switched capacitors: bootstrap charge shared with the drawn wiring

On the first drawn switched capacitors the switches bench at ss_1v08_m20c gave 10.5 kohm for the auto-zero switch and 25.2 kohm for the transfer switch at mid-rail, against 3.9 kohm and 3.1 kohm on the schematic, and the integrator no longer settled (`signoff sim signoff/pledith.toml switches --corner ss_1v08_m20c --samples 0`). Each boosted gate and boost node carried 5 to 14 fF of extracted wiring where the schematic had estimated 0.9 to 1.1 fF. That charge is shared with the 47 fF bootstrap capacitor, so the gate rose less far above OUT, and at the slow corner the switches lost most of their overdrive.

The gate and boost nodes were made quiet nets, and the bootstrap devices and capacitors were placed next to their switches. That brought the wiring to about 5 fF on each gate and 4 to 5 fF on each boost node, and the switches to 7.9 kohm and 9.2 kohm. The bootstrap capacitors were then raised from 5.5 um to 7.5 um square (about 90 fF) in the schematic and the layout. With them the switches are 4.6 kohm and 2.4 kohm at ss on commit b91b132, and density_quarter_scale is met at every corner in the CI runs of commits 71a75a8 and f2d481e. The offset balance that the larger capacitors moved is recorded with the offset attempts (doc/attempts/offset_extracted).
