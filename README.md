# pledith

pledith is a first-order, single-bit, switched-capacitor delta-sigma modulator on IHP SG13G2 for on-chip observability. It is small enough to be placed many times across a die, and it turns a node voltage between VSS and VDD into a bitstream at 32 MHz whose ones density is VIN/VDD. The supply is the reference, and the oversampling ratio of 1024 gives a 15.6 kHz band. Its comparator has a threshold that a pseudo-random bit moves by a few millivolts, which dithers the quantizer against idle tones without a dither DAC. The technique follows "Efficient Shaped Quantizer Dithering Implementation for Sigma Delta Modulators" (Anabtawi, Ferzli, Harmanani), Sections II and III.

Every analog block is sg13_lv transistors with the kit's cap_cmim and rppd, written as hand-made SPICE. The control logic is SystemVerilog mapped onto sg13g2 standard cells. The modulator bench runs the logic's RTL in Icarus through ngspice's d_cosim, with every analog block on transistors, and adds the supply current of the synthesised netlist on transistors from a second run of the same deck; the whole netlist on transistors would take about 90 CPU minutes a point.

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

## Results

RESULTS

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; `signoff run signoff/pledith.toml` runs every bench at every corner and judges each figure against the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 with the kit's OSDI models | every transistor bench |
| Yosys with read_slang | maps pledith_control onto sg13g2 standard cells |
| tclsh with tcllib | analysis scripts and their tests |
| IHP SG13G2 under `PDK_ROOT` | devices, standard cells and their Liberty |

## Use

Two commands set everything up on a fresh machine and run it:

```
make modulator     # the whole modulator at tt_1v20_27c on a DC input (FRACTION=0.25 by default), prints its ones density
make test          # builds the control netlist from source and runs the project's tests
```

`.ci/run` installs the packages it needs, runs `make test`, then `signoff run signoff/pledith.toml` on the whole configuration, prints signoff/pending, and fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN. One bench at one corner is run while designing, for example `signoff sim signoff/pledith.toml comparator --corner ss_1v08_m20c`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file |
| rtl/ | synthesisable SystemVerilog |
| synth/ | the Yosys script that writes build/pledith_control.spice |
| benches/ | ngspice decks, one for each bench of signoff/pledith.toml |
| scripts/ | analysis scripts (the per-clock integrator fit) |
| signoff/ | the configuration, the locked limits and the list of open items |
| tests/ | tests of the scripts, their cases, and planted faults |
| doc/ | design review, design failures and the records of attempts at hard rows |
