Design review
=============

The plan was reviewed before any circuit work, by reading and hand calculation against the
specification. Each finding below was shown with a failing case, and the plan carries its fix.
A second reading of the plan and the specification added the cases R1 to R5, which were taken
along with the first transistor build. Cases B1 to B5 come from a reading of the first transistor
build's netlists, benches, logs and CI run, and were taken with the corners. Cases D1 to D7 are
the plan's cases on the drawn core and those the extracted runs showed. The last column says
whether a test or run covers the case now, or what it waits for. A case that waits is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - An inverter and two more inverters invert, so BIT is 0 with F above the threshold and the
       loop latches at a density of 0 or 1.
     - serious
     - Three inverters follow the first stage, so OUT is high above the threshold.
     - The comparator bench fails when OUT is not high above the threshold or not low below it,
       in every dither state. density_quarter_scale.
     - covered
   * - 2
     - A plain inverter comparator is in weak inversion at ss_1v08_m20c and in strong inversion
       at ff_1v32_85c, so its dither step changes about five times against a window of 2.6.
     - serious
     - Current-starved first stage kept in weak inversion, so the step follows n·kT/q.
     - threshold_shift at every corner. The comparator bench ran once at ss with 85 °C and at ff
       with 1.08 V and 85 °C (recorded with the threshold_shift attempts).
     - covered
   * - 3
     - At ss_1v08_m20c a transmission gate at mid-rail is below threshold on both sides, and
       widening it brings offset and an F-dependent charge that leaks state.
     - serious
     - Auto-zero and transfer switches are NMOS with bootstrapped gates.
     - amplifier_phase_margin and density_quarter_scale at ss_1v08_m20c. The switches bench
       prints both switches' on-resistance at mid-rail at every corner (test_mode_offset runs it
       there).
     - covered
   * - 4
     - The charge of the transfer switch stays on F when it opens, about 3 mV at the input for a
       minimum transmission gate.
     - serious
     - Dummies on both switches, which share the 0.05 fC budget. A bootstrapped gate swings
       VDD + OUT while a dummy gate swings VDD, so half-size dummies left several times the budget;
       the dummies are sized and clocked so that each switches only while its node floats.
     - residual_offset, 30 samples at three inputs, and offset_every_corner.
     - covered: residual_offset is met, 90 values (30 samples at three inputs) from −2.04 mV to
       +1.39 mV, mean −0.62 mV and sigma 0.70 mV, in the CI run of commit c79b67d
   * - 5
     - Switch charge and settling leak state that the amplifier's DC gain does not show, so a
       model with α from the amplifier alone reads 25 dB too much SNDR.
     - serious
     - α, the gain coefficient and the offset are fitted from the per-clock F of the
       integrator bench.
     - The integrator bench prints the fitted α beside the amplifier bench's gain. The model and
       model_agreement are not built yet.
     - partly; the model waits
   * - 6
     - With a Hann window, bin 1 holds a quarter of the DC bin, which caps SNDR and hides the
       idle tone.
     - serious
     - The record mean is subtracted and bins 0 to 2 are left out of the band.
     - Tests of the spectrum script.
     - waits for the spectrum script
   * - 7
     - Ungated test counters and the LFSR take the instance over 150 µA.
     - serious
     - Counters clocked through sg13g2_lgcp_1, enabled in test mode only. The whole
       synthesised control logic is in every transistor run.
     - supply_current at four inputs. The whole synthesised netlist on transistors would take
       about 90 CPU minutes a point, so the modulator bench runs the logic's RTL through d_cosim and
       adds the current of the netlist on transistors from a second run of the same deck, behind
       the same clock path.
     - covered, with that split
   * - 8
     - The dither can only move a decision while a state point lies within ε of the threshold,
       so near a density of 1/4 it lowers the idle tone by far less than 6 dB.
     - serious
     - No change to ε, Cs or Ci. The idle-tone input is chosen by a rule fixed before any
       dither-on result is seen, and every candidate is printed.
     - idle_tone_prominence and idle_tone_reduction in the model bench.
     - waits for the model
   * - 9
     - A reset released near the clock edge can leave the LFSR all-zero, where it stays.
     - serious
     - Reset released through a two-flop synchroniser, and the feedback takes the NOR of the
       other 22 bits.
     - The logic bench forces the zero state and releases reset near the edge (logic_bench).
     - RTL has the fix; the bench waits
   * - 10
     - Clocked by P1D, BIT can still move when P2 gates the feedback switches.
     - minor
     - The flip-flop is clocked by P1 falling.
     - The modulator bench prints BIT's margin before P2 rises (bit_margin_ns).
     - covered
   * - 11
     - An unsynchronised DITHER_ENABLE edge in phase 1 moves the threshold while F floats.
     - minor
     - DITHER_ENABLE passes a two-flop synchroniser on P2.
     - The logic bench toggles DITHER_ENABLE in both phases.
     - RTL has the fix; the bench waits
   * - 12
     - One kT/Cs draw a clock leaves the model's noise floor 3 to 6 dB low.
     - minor
     - One seeded Gaussian for each sampling event, each from .noise of its network.
     - The model's parameter table in the datasheet.
     - waits for the model
   * - 13
     - F reaches ±0.24 V at 10 % and 90 % of full scale, beyond the ±0.2 V the gain row covered.
     - minor
     - The gain is taken over VDD/2 ± 0.25 V.
     - integrator_dc_gain.
     - covered
   * - R1
     - Once a count has finished, the clock gate closes with TEST, so the counters never clear
       and a second test without a reset shows the old count at once.
     - serious
     - The gate stays enabled one clock after the synchronised TEST falls, and that edge clears
       the wait, the counters and COUNT_VALID.
     - A second test without a reset in the logic bench.
     - RTL has the fix; the bench waits
   * - R2
     - The offset fit on absolute F takes the leak towards mid-rail as offset, and at 50 % F
       and BIT are collinear, so the printed offset is arbitrary.
     - serious
     - The fit uses F − VDD/2, takes α and g from one joint fit over the three inputs and an
       offset for each input.
     - Tests of the fit script (known loop, both orders, a lone periodic input must fail,
       damaged files must fail).
     - covered
   * - R3
     - The comparator has about 4 ns to decide after F returns in phase 1, and a starved stage
       may keep the previous decision, which the DC sweep does not show.
     - serious
     - The comparator's first stage was redesigned so that its kickback onto a floating F stays
       below 0.1 mV. Its decision after the opposite state still takes 9 to 23 ns for 2 mV, so the
       4 ns of the case is not reached; the decision is late but the state it is written into is
       no longer disturbed.
     - comparator_kickback at every corner. The comparator bench prints decision_ns, and the
       comparator_clocked bench measures the thresholds at P1 falling after either previous BIT
       (case B3).
     - partly; see B3
   * - R4
     - Comparator mismatch is never simulated, although 10 mV of leg threshold takes the step
       below 2.5 mV at −20 °C.
     - serious
     - The project's own row threshold_shift_mismatch holds the step over 20 fixed-seed samples at
       every corner. With the legs sized for the plan's ε (3.7 mV) the cold corner lost 3 of 20
       samples below 2.5 mV, so the legs are sized for 4.4 mV at tt, which holds all 60 samples
       (2.70 to 6.21 mV); see the threshold_shift attempts.
     - threshold_shift_mismatch.
     - covered
   * - R5
     - The input transmission gate is never simulated at mid-rail in the slow corner, where it
       has no overdrive and Cs disturbs VSAMPLE each clock.
     - serious
     - pledith_input_select is part of the integrator bench, and the offset is held at every
       corner by the project's own row offset_every_corner. Both gates of the input select were
       widened to 8 µm, 5 kΩ at mid-rail at ss_1v08_m20c. The switches bench puts the input
       select in test mode, so the divider and its own gate drive VSAMPLE, and prints
       test_mode_offset_mv.
     - offset_every_corner; test_mode_offset in the switches bench, which runs the test mode at
       every corner beside a 10 % input.
     - covered: offset_every_corner within −1.72 mV to +1.96 mV at the three corners, and
       test_mode_offset within −1.27 mV to +1.89 mV (runs of commit 7e83d5a named in the README)
   * - B1
     - CI took 50 to 56 minutes and about 323 CPU minutes on 8 cores, with a modulator point at
       about 34 CPU minutes and an integrator run at about 4. A 2-core machine would not finish
       within CI's 120 minutes, before the extracted core, the model bench and three faults are
       added.
     - serious
     - The levers of the modulator bench's CPU note: reltol=1e-3 and trtol 3 in the density runs,
       a logic run of the cells that can switch, no static bench devices. One multi-finger device
       for parallel copies in the comparator. The integrator's test-mode and on-resistance runs
       moved to the switches bench, so its 30 samples run the three inputs only. The integrator
       bench keeps reltol=1e-4, because every looser tolerance measured moved its offsets.
     - The CPU table (doc/cpu_time.md) and the CI time.
     - open: the CI runs of commits c79b67d and fe1c009 took 1276 s and 156.4 CPU minutes, and
       1303 s and 168.8 CPU minutes, against the 20 minutes and 130 CPU minutes of this stage; a modulator point (3.6 to 5.0 CPU minutes) and
       an integrator run (1.7 to 2.0) hold their budgets in single runs; listed (ci_time)
   * - B2
     - The modulator bench ramped VDD over 1 µs, so the loop settled during the ramp and the
       startup row read 0 clocks whatever the comparator's bias did.
     - minor
     - VDD ramps in 100 ns, reset is released 50 ns later, and start-up is counted from the
       first phase 2 that ends after VDD reaches 90 %. The comparator bench keeps its slow ramp
       for the bias start-up.
     - startup at every corner (0 clocks at tt, ss and ff at a quarter of full scale).
     - covered
   * - B3
     - F follows X by 60 mV to 200 mV when P1 rises and settles about 8 ns later, and the
       comparator needs 14 ns at tt and 23 ns at ss to resolve 2 mV after the opposite state, so
       the threshold captured at P1 falling can move with the previous BIT.
     - serious
     - The comparator_clocked bench finds both dither thresholds at P1 falling with the
       integrator driving F, after either previous BIT, at every corner. The project's rows
       clocked_threshold_step (2.5 mV to 6.5 mV) and clocked_memory (memory error below half the
       step) hold them.
     - clocked_threshold_step and clocked_memory at every corner; the attempts at the clocked
       thresholds (doc/attempts/clocked_memory).
     - partly: on the extracted core (CI run of commit 71a75a8) clocked_memory is met at every
       corner (0.22, 0.34 and 0.03 at tt, ss and ff) and clocked_threshold_step is missed at
       ss_1v08_m20c with 7.80 mV (5.45 at tt, 5.81 at ff); listed
   * - B4
     - The ff_1v32_85c integrator run stopped with 'timestep too small' in its test-mode run, so
       offset_every_corner had no value there.
     - serious
     - The keeper of both bootstrap drivers, a latch inside the boost domain that a Newton
       iterate could run away with, was replaced by clocked park and release devices (design
       failure note 'Newton runaway in the bootstrap keeper').
     - offset_every_corner at every corner; test_mode_offset in the switches bench.
     - covered
   * - B5
     - The comparator held 106 instances, about 50 of them parallel copies of one unit on the
       same nets.
     - minor
     - One multi-finger device for each group of copies (55 instances). The kit scales the
       mismatch draws by the whole device area, so threshold_shift_mismatch keeps the statistics
       of the units in parallel.
     - The CPU table: a comparator run at tt_1v20_27c took 13.7 s before the merge and 8.8 s
       after it, with the same threshold_shift.
     - covered
   * - D1
     - A gradient across the capacitors, or the etch at an array's edge, moves Cs against Ci and
       so the loop's gain coefficient and the dither step in units of the input.
     - moderate
     - The six units form one array with Cs in the middle, the five Ci units on its four sides and
       one corner, and a ring of 16 dummy units; every dummy has both plates on VSS, and a metal5
       ring on VSS keeps the plate of Cs from facing F.
     - LVS of pledith_switched_caps (the 19 dummies dropped as shorted), density_transfer and
       density_quarter_scale on the extracted block, and the gain coefficient of the integrator
       bench.
     - covered
   * - D2
     - The dither step is a few percent of the first stage's current, so a gradient between the
       input units and the dither legs moves the step.
     - serious
     - The four first-stage units of each type and the two leg units are interdigitated in one
       row, in the same orientation (P L P P L P, and the same in the n row).
     - threshold_shift and threshold_shift_mismatch on the extracted comparator.
     - covered: 3.26 mV to 5.67 mV, and 60 samples from 2.80 mV to 6.40 mV (CI run of commit
       71a75a8)
   * - D3
     - Wiring from OUT to X or F is shorted by a switch in one phase and sits across Ci in the
       other, so it throws away its share of the state each clock, as a lower pole would.
     - serious
     - X, F, the plate of Cs, OUT and the boosted nodes are quiet nets in the layout script, with
       free tracks beside them and spaced columns, and the switches of X and F face the array
       (design failure note 'Switched capacitors: wiring between OUT and X').
     - The integrator bench's pole on the extracted core.
     - partly: OUT to X fell from 2.9 fF to about 0.6 fF, and the pole at tt_1v20_27c is about
       0.991 against 0.9995 on the schematic; no row holds the pole, which the model is to take
       from this bench
   * - D4
     - The boosted gates share their bootstrap capacitors with their wiring, about 10 fF drawn
       against 2 fF estimated, so at ss_1v08_m20c the switches lose their overdrive and the
       integrator does not settle.
     - serious
     - Bootstrap capacitors of 7.5 µm (about 90 fF) in place of 5.5 µm, in the schematic and the
       layout.
     - The switches bench's on-resistance at ss_1v08_m20c, density_quarter_scale at every corner.
     - covered
   * - D5
     - Wiring on OUT and on the amplifier's inner nodes takes about 14 deg of phase margin from the
       values set on the schematic's wire loads.
     - serious
     - Miller capacitor and zero resistor set on the extracted amplifier and switches (design
       failure note 'Amplifier phase margin on the extracted core'), since changed under D7.
     - amplifier_phase_margin on the extracted core.
     - covered
   * - D6
     - The offset after auto-zero is a balance of switch charges on floating nodes that the
       schematic set with estimated wire loads; a fraction of a femtofarad from a clock or a
       boosted gate moves it by millivolts.
     - serious
     - Four recorded attempts (doc/attempts/offset_extracted): quiet nets, the switches of X, F
       and the plate facing the array, and the transfer switch's width as the balance.
     - residual_offset and offset_every_corner on the extracted core.
     - open: 90 samples from -5.29 mV to +0.40 mV at tt_1v20_27c, and -7.39 mV at ss_1v08_m20c
       (CI run of commit 47aef8c); listed
   * - D7
     - The compensation held 45 deg at the three corners only: 36 deg at ff, 1.32 V, -20 C.
     - serious
     - Output inverter 1.5 times wider, zero resistor 14.6 kohm, Miller capacitor 5.3 µm.
     - amplifier_phase_margin_crossings, `make crossings`.
     - covered, outside CI
