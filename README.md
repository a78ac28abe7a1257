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
| pledith_amplifier | 894 | the mirror pairs side by side in the same orientation (xmpc with xmpo, xmpd with xmpm, xmnc with xmno, xmnd with xmnm) |
| pledith_comparator | 5266 | the four units of each first-stage device interdigitated with the two dither leg units, P L P P L P in the p row and the same in the n row, in one orientation |
| pledith_switched_caps | 3360 | Cs in the middle of a 3 × 3 array with the five Ci units on its four sides and one corner, three inner dummies and a ring of 16 dummy units, all dummies with both plates on VSS |

Each cell has zero errors in the kit's KLayout DRC deck and matches its schematic in LVS (Magic's extraction and netgen, run by `signoff`); the areas are those of the CI run of commit 71a75a8. The core takes about 9,500 µm², against the plan's aim of 40 µm × 40 µm; the comparator's rows and the switched capacitors' capacitor array and spacing of quiet nets take most of it. A drawn block has no estimated wire loads in its schematic, and every bench of signoff/pledith.toml simulates the three drawn blocks as extracted (capacitance only). Each has its own configuration of kind analog (signoff/pledith_amplifier.toml, signoff/pledith_comparator.toml and signoff/pledith_switched_caps.toml) with its locked row. The planted layout fault, tests/faults/layout_array_pads_swapped.patch, hands out the capacitor array's F and plate pads under each other's names, and LVS of the switched capacitors fails with it.

## Results

Every figure comes from the schematic: no cell is drawn yet, so there is no extracted figure, and the real-number model is not built, so there is none from the model. Unless a row says otherwise, the figures are those of the CI run of commit c79b67d on 2026-12-23 (`.ci/run` on a clean clone with an empty HOME, `signoff run signoff/pledith.toml`, verdict SIGNOFF OPEN, exit 0, after 1276 s), read from build/signoff/pledith/spec/values.csv of that run; the CI run of commit fe1c009, beside the locked files, gave the same values file after 1303 s. Rows that are not met or not built stand in signoff/pending with their reasons. The CPU time of each bench, and of CI as a whole, is in doc/cpu_time.md; the crossings of the specified ranges, run outside CI, are in doc/crossings.md.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| density_transfer | -0.02 to 0.02 | -0.0023 (10, 50, 90 %: -0.0023, 0, +0.0023) | tt_1v20_27c | met |
| density_quarter_scale | -0.02 to 0.02 | -0.0039 (tt 0, ff +0.0039) | ss_1v08_m20c at 25 % | met |
| startup | at most 32 clocks | 0 clocks, counted from VDD at 90 % after a 100 ns ramp | tt, ss and ff at 25 % | met |
| supply_current | at most 150 uA | 89.1 uA | tt_1v20_27c at 25 % | met |
| integrator_dc_gain | at least 60 dB | 63.4 dB (tt 70.2, ss 76.2) | ff_1v32_85c | met |
| amplifier_phase_margin | at least 45 deg | 54.3 deg (tt 56.2, ss 59.8) | ff_1v32_85c | met |
| threshold_shift | 2.5 to 6.5 mV | 3.22 mV (tt 4.40, ff 5.75) | ss_1v08_m20c | met |
| residual_offset | -2.5 to 2.5 mV over 30 samples at three inputs | -2.04 mV (90 values from -2.04 to +1.39, mean -0.62, sigma 0.70) | tt_1v20_27c sample 13 | met |
| offset_every_corner (project) | -2.5 to 2.5 mV | +1.96 mV (values from -1.72 to +1.96) | ff_1v32_85c | met |
| test_mode_offset (project, stretch) | -8.4 to 8.4 mV | +1.89 mV (tt -1.27, ss -0.95) | ff_1v32_85c | met |
| threshold_shift_mismatch (project) | 2.5 to 6.5 mV over 20 samples | 6.24 mV (60 values from 2.85 to 6.24) | ff_1v32_85c sample 15 | met |
| comparator_kickback (project) | at most 0.1 mV | 0.067 mV (tt 0.046, ss 0.062) | ff_1v32_85c | met |
| clocked_threshold_step (project) | 2.5 to 6.5 mV | 2.69 mV (tt 4.11, ff 5.70) | ss_1v08_m20c | met |
| clocked_memory (project) | at most 0.5 | 2.86 (tt 0.21, ff 0.07) | ss_1v08_m20c | missed, pending, three attempts recorded |
| sndr, idle_tone_prominence, idle_tone_reduction, model_agreement | see the limits | none | | not built, pending |
| logic_bench, logic_reset, flow_routing, flow_setup_slack, flow_hold_slack | see the limits | none | | not built, pending |

Other figures, from single runs of commit 7e83d5a, whose circuits and benches are those of c79b67d (`signoff sim signoff/pledith.toml BENCH --corner CORNER --samples 0`): the integrator's fitted pole α is 0.99945 at tt, 0.99728 at ss and 1.0002 at ff, its gain coefficient 0.2000 at tt; the auto-zero and transfer switches are 2.6 kΩ and 2.1 kΩ at mid-rail at tt, 3.9 kΩ and 3.1 kΩ at ss; the comparator takes 11.4 uA at tt and 12.6 ns at tt, 21.2 ns at ss to resolve 2 mV after the opposite state; the supply current at tt and 25 % splits into 70.0 uA of analog blocks and 19.1 uA of logic.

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

`.ci/run` installs make where it is missing, runs `make test`, then `signoff run` on every configuration in signoff/, prints signoff/pending, and fails unless every verdict is SIGNOFF PASS or SIGNOFF OPEN. One bench at one corner is run while designing, for example `signoff sim signoff/pledith.toml comparator --corner ss_1v08_m20c`. `make crossings` runs the shortest bench of each block at the crossings of the specified ranges, outside CI (doc/crossings.md).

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
