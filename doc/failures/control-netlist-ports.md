# Control logic: SPICE netlist written with the Liberty pin order

The first netlist from write_spice had no supply connections (every cell got two unconnected nodes), no .subckt around the design, and ports in the order of the elaboration rather than the block table. Yosys takes the pins of a kit cell from the Liberty, which lists no supply pins, and for sg13g2_lgcp_1 it lists an internal pin (int_GATE) ahead of GCLK, so that instance would also have been wired one pin off against the kit SPICE.

The script now declares every kit cell as a blackbox in the pin order of the kit SPICE, ties VDD and VSS to each instance, wraps the design in a .subckt through an empty top, and rewrites the port line in the order of the block table (count from bit 10 down).
