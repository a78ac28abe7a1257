# Attempts at the clocked thresholds

The loop captures the comparator at P1 falling, after F has swung at P1 rising and settled again, so the thresholds that matter are those at P1 falling in the loop. The comparator_clocked bench runs the phase generator, the integrator behind the input select, the comparator, the flip-flop and their loads, and finds by bisection the state at the end of phase 2 at which BIT flips, in both dither states and after either previous BIT. Each test takes two clocks. The setup clock starts half a loop step (g·VDD/2) from the threshold, which fixes the previous bit, and the test clock samples VDD/2, so the thresholds are those of a loop near half scale. Two rows of the project hold them at every corner. clocked_threshold_step is the step between the dither states, taken for the previous bit whose step lies nearer an edge of the 2.5 mV to 6.5 mV window. clocked_memory is the largest shift of a threshold with the previous bit (memory_error_mv) divided by the smaller of the two steps, and must stay below 0.5.

Every figure below comes from the schematic. The clocked figures come from `signoff sim signoff/pledith.toml comparator_clocked --corner NAME --samples 0`, and the DC figures from `signoff sim signoff/pledith.toml comparator --corner NAME --samples 0`. Thresholds are in mV from VDD/2.

## Starting point

The comparator of commit 7eb95a5 meets both rows at tt_1v20_27c and ff_1v32_85c. At ss_1v08_m20c the step is met with little margin and the memory error is more than three times the step.

| Corner | up after 0 | up after 1 | down after 0 | down after 1 | clocked_step_mv | memory_error_mv | memory_ratio |
|---|---|---|---|---|---|---|---|
| tt_1v20_27c | 3.777 | 2.920 | -0.291 | -1.209 | 4.068 | 0.918 | 0.226 |
| ss_1v08_m20c | 1.156 | -7.310 | -1.565 | -10.122 | 2.721 | 8.557 | 3.145 |
| ff_1v32_85c | 13.182 | 12.797 | 7.458 | 7.057 | 5.740 | 0.400 | 0.070 |

At ss_1v08_m20c the comparator keeps its previous decision. After a 1 it still decides 1 with F 8 mV below the threshold it has after a 0. A copy of the bench that saved the comparator's inner nodes shows why. F rings after P1 rises (in one test clock it fell 80 mV, rose 45 mV above its final value at 7 ns, and settled within 0.3 mV only after about 12 ns), and the second stage, which integrates the first stage's output, is driven far past its trip point by the last lobe and has about 4 ns to return with a few millivolts of drive. The same copy shows that F itself moves after phase 2 ends. The integrator's X is still settling at the end of phase 2 (about 1 mV in its last 3 ns), and it ends 1.5 mV apart after the two feedback directions. Once the amplifier returns X to its trip point in phase 1, F held in late phase 1 lies about 2.2 mV below the state at the end of phase 2 after a 0, and within 0.6 mV of it after a 1. At tt_1v20_27c and ff_1v32_85c the two shifts differ by less than 0.2 mV on average.

## Attempts

Each attempt has a file of its own in this folder, with its change, its figures and what it showed:

- Attempt 1: wider second stage (attempt-1-second-stage.md)
- Attempt 2: capacitor on the first-stage output (attempt-2-first-stage-capacitor.md)
- Attempt 3: low-pass at the comparator input (attempt-3-input-low-pass.md)

## Result

The comparator of commit 7eb95a5 is kept, since each attempt lost the clocked step at ss_1v08_m20c or the kickback limit. clocked_threshold_step is met at every corner, and clocked_memory is met at tt_1v20_27c and ff_1v32_85c and missed at ss_1v08_m20c with 3.15 in the run of commit 7eb95a5. On commit 7e83d5a, whose comparator is the same, the CI run and a single run both gave 2.86 there (memory error 7.68 mV over a clocked step of 2.69 mV); the row stands in signoff/pending with these three attempts as its records.

The row is out of reach at ss_1v08_m20c for any change of the comparator alone. A comparator that compared F exactly at P1 falling would still see F 2.2 mV lower after a 0 than after a 1, relative to the state at the end of phase 2, because the integrator's X has not settled when phase 2 ends. With the clocked step of 2.7 mV that corner has, that alone gives a ratio of about 0.8. The memory error falls below half the step only if the integrator settles X to within a few tenths of a millivolt by the end of phase 2 at ss_1v08_m20c, and if the ringing of F after P1 rises ends earlier. Both belong to the amplifier and its switches.

## On the drawn core

In the CI run of commit 71a75a8, with the amplifier, the switched capacitors and the reworked comparator extracted, clocked_memory is 0.22 at tt_1v20_27c, 0.34 at ss_1v08_m20c and 0.03 at ff_1v32_85c, so it is met and has left the pending list, and its out-of-reach record is dropped. The same run misses clocked_threshold_step at ss_1v08_m20c with 7.80 mV, above the 6.5 mV limit, while the comparator's DC step there is 3.26 mV; that row is pending.
