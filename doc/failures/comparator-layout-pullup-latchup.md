# Comparator layout: latch-up reach of the start-up pullup

xstart_pullup is a single pmos finger 40 µm long, and its row has n-well taps only at its ends. The middle of its channel was 21.3 µm from the nearest tie, over the 20 µm of LU.a.

Fix: a long p device that lies out of reach of both end taps gets an n-well tie along its top, in two halves either side of its gate strap. Each half has contacts along its whole length (LU.d) and is strapped down to the row's bulk track. The row was already 8.7 µm high for xrail_high_follower, so the tie costs no area. A short device out of reach is not given a tie, so a row that is simply too long still fails LU.a.
