# Comparator: floating nodes in the dither legs

The first cut built each dither leg from three series units with one switch at the rail end. With the leg off, its internal nodes were held only by subthreshold current through the leg itself. Each step of IN moved them through the gate capacitance of the leg, and they settled back for tens of nanoseconds while the state floated. A leg switched at the drain end showed the same drift once it was on and IN moved to the side that turns it off.

A single long device per leg has no internal node, but its current ratio to the main units changed by a large factor between corners, because the threshold voltage of these devices depends on their length. A drain switch made of one pmos device had no overdrive near mid-rail at ss_1v08_m20c, so the leg drain floated there even with the leg on.

Each leg is now two units in series against four main units, with a switch at both ends. When the leg is off, both ends are parked at the supply that keeps its channel from inverting (VSS for the pmos leg, VDD for the nmos leg), so IN sees only a fixed depletion capacitance. The drain switches are transmission gates.
