# Capacitor array: metal5 shield tied at a corner point

The metal5 shield around Cs was first tied to the upper left dummy by a box that met the dummy's bottom plate only at a corner. Magic did not join the two, so the shield floated. LVS still matched, because a net with no device is not compared, and only the extracted netlist showed it. The coupling from plate to F fell as expected, but plate and F gained no capacitance to VSS and a separate net carried the shield.

The tie box now overlaps the dummy's bottom plate by 0.3 µm each way, and the plate and F rows of the extracted netlist show the shield's load on VSS.
