# pledith

pledith is a first-order, single-bit, switched-capacitor delta-sigma modulator on IHP SG13G2 for on-chip observability. It is small enough to be placed many times across a die, and it turns a node voltage between VSS and VDD into a bitstream at 32 MHz whose ones density is VIN/VDD. The supply is the reference, and the oversampling ratio of 1024 gives a 15.6 kHz band. Its comparator has a threshold that a pseudo-random bit moves by a few millivolts, which dithers the quantizer against idle tones without a dither DAC. The technique follows "Efficient Shaped Quantizer Dithering Implementation for Sigma Delta Modulators" (Anabtawi, Ferzli, Harmanani), Sections II and III.

Every analog block is sg13_lv transistors with the kit's cap_cmim and rppd, written as hand-made SPICE. The control logic is SystemVerilog mapped onto sg13g2 standard cells. The modulator bench runs the logic's RTL in Icarus through ngspice's d_cosim, with every analog block on transistors, and adds the supply current of the synthesised netlist from a second run of the same deck. That run puts on transistors the 46 of its 171 cells that have a pin that moves in normal operation (scripts/logic_active.tcl); the test-mode counters behind the closed clock gate take only leakage, about 23 nA at tt_1v20_27c.

## Block diagram

```
 VIN --> input_select --VSAMPLE--> switched_caps <--X/OUT--> amplifier
          ^ (rppd divider            | Cs 20 fF, Ci 100 fF
          |  in test mode)           F (integrator state)
          |                          v
 TEST --> control --DITHER_UP/DOWN--> comparator --> flipflop --> BIT
          ^  clocked by P2                              | FB_HIGH_B, FB_LOW
 CLK --> phase_generator --P1 P1D P2 and complements----+--> switched_caps
```

| Subcircuit or module | Function | File |
|---|---|---|
| pledith_amplifier | two-stage class-C inverter amplifier, inverting overall | spice/pledith_amplifier.spice |
| pledith_switched_caps | Cs, Ci, sampling, bootstrapped auto-zero and transfer switches, feedback switches | spice/pledith_switched_caps.spice |
| pledith_integrator | amplifier and switched capacitors | spice/pledith_integrator.spice |
| pledith_comparator | current-starved inverter comparator with switched dither legs | spice/pledith_comparator.spice |
| pledith_flipflop | master-slave flip-flop on P1 falling, feedback switch drivers gated by P2 | spice/pledith_flipflop.spice |
| pledith_phase_generator | non-overlapping phases from CLK | spice/pledith_phase_generator.spice |
| pledith_input_select | input transmission gate, rppd mid-rail divider in test mode | spice/pledith_input_select.spice |
| pledith_dither | 23-bit LFSR, x^23 + x^18 + 1, with an escape from the zero state | rtl/pledith_dither.sv |
| pledith_control | synchronisers, dither, test-mode ones counter behind a clock gate | rtl/pledith_control.sv |
| pledith | the whole modulator | spice/pledith.spice |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | analog input | node voltage to convert, VSS to VDD |
| CLK | input | 32 MHz clock; high is the sampling phase |
| RESET_N | input, asynchronous | resets the control logic, released through a synchroniser |
| TEST | input, asynchronous | ties the input to the mid-rail divider and counts ones over 1024 clocks |
| DITHER_ENABLE | input, asynchronous | enables the threshold dither |
| BIT | output | the bitstream, changing at the end of the sampling phase |
| COUNT[10:0] | output | ones counted in test mode |
| COUNT_VALID | output | high once a count is complete, until TEST falls |
| VDD, VSS | supply | 1.08 V to 1.32 V |

## Layout

![The drawn core: amplifier, comparator and switched capacitors](doc/core.png)

The drawn core is pledith_amplifier, pledith_comparator and pledith_switched_caps (left to right above), drawn by one Magic Tcl script, layout/pledith_core.tcl, from the kit's device generators. `make layout` runs it and writes build/layout/CELL.mag and CELL.gds; a short KLayout step (layout/extblock.py) adds the EXTBlock marker over the rppd, which the kit's Magic technology leaves out of the GDS. The picture is made from those GDS files by layout/picture.py. No GDS or extraction output is committed.

Devices stand in rows, with a substrate or well tap at each end. Every source, drain and tap is brought on metal1 to a via beside the row and strapped on metal2 to its own metal3 track in the channel below the row, every gate to its own track above it; a device marked flip has these sides exchanged. A net in more than one channel has its own metal4 column, and the capacitors' plates are reached by metal4 columns from below. The sensitive nets (X, F, the plate of Cs, OUT and the boosted gates in the switched capacitors; IN and the first stage's output in the comparator) are quiet nets, with free tracks beside them and columns kept a slot apart from the others.

| Cell | Area (µm²) | Matching |
|---|---|---|
| pledith_amplifier | 956 | the mirror pairs side by side in the same orientation (xmpc with xmpo, xmpd with xmpm, xmnc with xmno, xmnd with xmnm) |
| pledith_comparator | 5266 | the four units of each first-stage device interdigitated with the two dither leg units, P L P P L P in the p row and the same in the n row, in one orientation |
| pledith_switched_caps | 3360 | Cs in the middle of a 3 × 3 array with the five Ci units on its four sides and one corner, three inner dummies and a ring of 16 dummy units, all dummies with both plates on VSS |

Each cell has zero errors in the kit's KLayout DRC deck and matches its schematic in LVS (Magic's extraction and netgen, run by `signoff`); the areas are those of the CI run of commit 47aef8c. The core takes about 9,580 µm², against the plan's aim of 40 µm × 40 µm; the comparator's rows and the switched capacitors' capacitor array and spacing of quiet nets take most of it. A drawn block has no estimated wire loads in its schematic, and every bench of signoff/pledith.toml simulates the three drawn blocks as extracted (capacitance only). Each has its own configuration of kind analog (signoff/pledith_amplifier.toml, signoff/pledith_comparator.toml and signoff/pledith_switched_caps.toml) with its locked row. The planted layout fault, tests/faults/layout_array_pads_swapped.patch, hands out the capacitor array's F and plate pads under each other's names, and LVS of the switched capacitors fails with it.

## Results

The extracted figures are those of the CI run of commit 47aef8c on 2026-12-24 (`.ci/run` on a clean clone beside the locked files, with an empty HOME; SIGNOFF OPEN for signoff/pledith.toml, SIGNOFF PASS for the three drawn blocks, exit 0 after 1784 s), read from build/signoff/pledith/spec/values.csv of that run, in which every bench of signoff/pledith.toml simulated the amplifier, the switched capacitors and the comparator as extracted (capacitance only) and the flip-flop, phase generator and input select on their schematics; that file's netlist column reads 'schematic' for these rows, while each run's cells.spice holds the three blocks 'extracted by Magic'. The schematic figures are those of the CI run of commit c79b67d, before the core was drawn; the sizes changed since then where the extracted core needed it (bootstrap capacitors, transfer switch, the amplifier's output inverter, Miller capacitor and zero resistor, and the comparator's load rail feeds, now fed from local diodes of their own; see doc/failures/). Rows not met or not built stand in signoff/pending with their reasons. The CPU time of each bench and of CI is in doc/cpu_time.md. The crossings of the specified ranges, run on the extracted core outside CI by `make crossings` on commit 47aef8c, are in doc/crossings.md.

| Row | Limit | Schematic, worst (c79b67d) | Extracted, worst (47aef8c) | Status |
|---|---|---|---|---|
| density_transfer | -0.02 to 0.02 | -0.0023 | +0.0055 (10, 50, 90 %: +0.0055, 0, -0.0055) at tt | met |
| density_quarter_scale | -0.02 to 0.02 | -0.0039 at ss | +0.0039 at ff (tt 0, ss 0) | met |
| startup | at most 32 clocks | 0 clocks | 0 clocks at tt, ss and ff | met |
| supply_current | at most 150 uA | 89.1 uA | 106.9 uA at tt, 50 % | met |
| integrator_dc_gain | at least 60 dB | 63.4 dB at ff | 63.3 dB at ff (tt 70.0, ss 75.9) | met |
| amplifier_phase_margin | at least 45 deg | 54.3 deg at ff | 55.8 deg at ss (tt 56.8, ff 57.7); 46.2 deg at the crossings (`make crossings` on 47aef8c) | met |
| threshold_shift | 2.5 to 6.5 mV | 3.22 mV at ss | 3.26 mV at ss (tt 4.39, ff 5.67) | met |
| residual_offset | -2.5 to 2.5 mV over 30 samples at three inputs | -2.04 mV | -5.29 mV (90 values from -5.29 to +0.40, mean -2.02, sigma 1.14, 25 outside) at tt | missed, pending, four recorded attempts |
| offset_every_corner (project) | -2.5 to 2.5 mV | +1.96 mV at ff | -7.39 mV at ss, 90 % (ss -7.39 to -2.21, tt -2.64 to -1.25, ff -0.05 to +2.48) | missed, pending, four recorded attempts |
| test_mode_offset (project, stretch) | -8.4 to 8.4 mV | +1.89 mV at ff | -4.77 mV at ss (tt -1.58, ff +0.85) | met |
| threshold_shift_mismatch (project) | 2.5 to 6.5 mV over 20 samples | 6.24 mV at ff | 6.40 mV at ff (60 values from 2.80 to 6.40) | met |
| comparator_kickback (project) | at most 0.1 mV | 0.067 mV at ff | 0.073 mV (tt 0.073, ss 0.072, ff 0.073) | met |
| clocked_threshold_step (project) | 2.5 to 6.5 mV | 2.69 mV at ss | 7.60 mV at ss (tt 5.36, ff 5.94) | missed, pending |
| clocked_memory (project) | at most 0.5 | 2.86 at ss | 0.46 at ss (tt 0.25, ff 0.05) | met |
| sndr, idle_tone_prominence, idle_tone_reduction, model_agreement | see the limits | none | none | not built, pending |
| logic_bench, logic_reset, flow_routing, flow_setup_slack, flow_hold_slack | see the limits | none | none | not built, pending |

The configurations of the drawn blocks each ended in SIGNOFF PASS in that run: pledith_amplifier (integrator_dc_gain 70.0, 75.9 and 63.3 dB at tt, ss and ff), pledith_comparator (threshold_shift 4.39, 3.26 and 5.67 mV) and pledith_switched_caps (density_quarter_scale within 0.0039 at every corner, and the planted layout fault caught by LVS).

Other figures on the extracted core, from single runs (`signoff sim signoff/pledith.toml BENCH --corner CORNER --samples 0`): on commit e127c7c, whose switched capacitors are those of 71a75a8, the integrator's fitted pole α is 0.991 at tt, 0.987 at ss and 0.991 at ff (0.99945 at tt on the schematic), because about 0.6 fF of wiring from OUT to each of X and F is reset every clock; on commit b91b132 the auto-zero and transfer switches are 2.9 kΩ and 1.5 kΩ at tt and 4.6 kΩ and 2.4 kΩ at ss at mid-rail; on commit 45879eb, whose comparator is that of 71a75a8, the comparator takes 14.8 µA at tt and resolves 2 mV after the opposite state in 14.1 ns at tt, 26.1 ns at ss and 9.8 ns at ff.

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; `signoff run signoff/pledith.toml` runs every bench at every corner and judges each figure against the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 with the kit's OSDI models | every transistor bench |
| Yosys with read_slang | maps pledith_control onto sg13g2 standard cells |
| Icarus Verilog | runs pledith_control's RTL inside the modulator bench through ngspice's d_cosim |
| tclsh with tcllib | analysis scripts and their tests (installed by `make setup`) |
| Magic 8.3 with the kit's technology files | draws the core from layout/pledith_core.tcl (`make layout`) |
| KLayout | adds the rppd marker to the GDS, and draws the layout picture |
| IHP SG13G2 under `PDK_ROOT` | devices, device generators, standard cells and their Liberty |

## Use

These commands set everything up on a fresh machine and run it. Each first installs the Debian packages that are missing (tcl, tcllib and patch, through `make setup`) and builds the control logic from source.

```
make modulator     # the whole modulator at tt_1v20_27c on a DC input (FRACTION=0.25 by default), prints its ones density
make layout        # draws the core into build/layout
make test          # draws the core and runs the project's tests
```

`.ci/run` installs make where it is missing, runs `make test`, then `signoff run` on every configuration in signoff/, prints signoff/pending, and fails unless every verdict is SIGNOFF PASS or SIGNOFF OPEN. One bench at one corner is run while designing, for example `signoff sim signoff/pledith.toml comparator --corner ss_1v08_m20c`. `make crossings` runs the shortest bench of each block at the crossings of the specified ranges on the drawn core, and the amplifier over a grid of supply and temperature, outside CI (doc/crossings.md).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file |
| rtl/ | synthesisable SystemVerilog |
| synth/ | the Yosys script that writes build/pledith_control.spice |
| layout/ | the Magic Tcl script of the drawn core, the GDS marker step and the picture script |
| benches/ | ngspice decks, one for each bench of signoff/pledith.toml |
| scripts/ | analysis scripts (the per-clock integrator fit) |
| signoff/ | the configurations, the locked limits and the list of open items |
| tests/ | tests of the scripts, their cases, and planted faults |
| doc/ | design review, design failures and the records of attempts at hard rows |
