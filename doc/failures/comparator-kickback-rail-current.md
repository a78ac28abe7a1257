# Comparator: first stage drawing the whole rail current

In the first cut, the diode-connected load of the first stage sat on the starved rails. With IN far from the threshold, the input device and the load on the opposite side took all of the rail current, the rail followers turned off, and the current source of one rail then fed the equal current sink of the other rail through the input device and the load. With two equal current sources in series, the rails and the first-stage output drifted for tens of nanoseconds after each large step of the state. While the state floated, that drift pushed charge into it through the input gates, which is the extra step of about 3.3 mV that the integrator bench showed after every feedback event.

A load limited to a fraction of the rail current kept the followers on, but the first-stage output then swung across the whole span between the rails and recovered slowly, and the internal nodes of the limiters drifted after the output had settled.

The load now sits on rails of its own, each held by a flipped voltage follower that sinks or sources any load current. Far from the threshold the input device takes the whole rail current, and its rail follows IN at that current. Every node next to the input is then defined by a device that conducts, and the first-stage output moves by far less than the span between the rails.
