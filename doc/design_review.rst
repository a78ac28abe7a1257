Design review
=============

The plan was reviewed before any circuit work, by reading and hand calculation against the
specification. Each finding below was shown with a failing case, and the plan carries its fix.
A second reading of the plan and the specification added the cases R1 to R5, which were taken
along with the first transistor build. The last column says whether a test or run covers the
case now, or what it waits for. A case that waits is listed in ``signoff/pending``.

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
     - amplifier_phase_margin and density_quarter_scale at ss_1v08_m20c. The integrator bench
       prints both switches' on-resistance at mid-rail at every corner (offset_every_corner runs
       it there).
     - covered
   * - 4
     - The charge of the transfer switch stays on F when it opens, about 3 mV at the input for a
       minimum transmission gate.
     - serious
     - Dummies on both switches, which share the 0.05 fC budget. A bootstrapped gate swings
       VDD + OUT while a dummy gate swings VDD, so half-size dummies left several times the budget;
       the dummies are sized and clocked so that each switches only while its node floats.
     - residual_offset, 30 samples at three inputs, and offset_every_corner.
     - open: the nominal offset is within ±1.4 mV at tt, but the mismatch of the switch charge
       gives a sigma of 1.6 mV and the 30-sample row is missed; listed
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
     - comparator_kickback at every corner. The comparator bench prints decision_ns. The clocked
       thresholds for the model wait for the model.
     - partly; the clocked thresholds and the decision time are open and listed
       (comparator_clocked_thresholds)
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
       widened to 8 µm, 5 kΩ at mid-rail at ss_1v08_m20c. A fourth run of the bench puts the
       input select in test mode, so the divider and its own gate drive VSAMPLE, and prints
       test_mode_offset_mv.
     - offset_every_corner; test_mode_offset_mv in the integrator bench.
     - open: met at tt_1v20_27c, missed at ss_1v08_m20c at 90 % of full scale (3.2 mV), and
       the ff_1v32_85c run stops in its test-mode run; listed
