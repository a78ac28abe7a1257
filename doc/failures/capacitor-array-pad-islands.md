# Capacitor array: Via4 islands under the plate and F pads

The first cut of the capacitor array gave every metal4 access pad a Via4, as the pads of the capacitor drops have. The plate and F pads end metal4 wires that already run down from the array, so those two vias stood on metal5 squares of 0.2 µm that nothing else touched. KLayout reported both squares, as under the minimum Metal5 area (M5.d) and without the Via4 endcap enclosure (M5.c1).

A pad is now drawn with a Via4 only where a metal5 island comes down to it.
