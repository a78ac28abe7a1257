# CPU time of the benches

CI runs `signoff run` on each configuration in signoff/, which simulates every bench at every corner, point and mismatch sample that a row asks for. It must finish within 30 minutes on this 8-core machine and within 200 CPU minutes, so that a 2-core machine still lands it within CI's 120 minutes. Until the model bench and the last faults are added, the budget is 25 minutes and 160 CPU minutes; the CI run of commit 47aef8c below misses both budgets on CPU time, and the item stands in signoff/pending as ci_time.

## CI with the drawn core

The CI run of commit 71a75a8 (`.ci/run` on a clean clone beside the locked files) drew the core, ran signoff/pledith.toml on the extracted amplifier, switched capacitors and comparator, and ran the three drawn blocks' own configurations beside it. It took 1720 s of wall time and 182.3 CPU minutes of its children (the run of commit f2d481e, with the reworked comparator fault, 1719 s and 181.3), against the 25 minutes and 160 CPU minutes of this stage. The drawn blocks' configurations took little of it: pledith_amplifier and pledith_comparator finished in under a minute each, and pledith_switched_caps spent 557 s in its three modulator points. The spec group of signoff/pledith.toml took 1703 s of wall time, about 430 s more than before the core was drawn; how much of that comes from the extracted netlists, from the configurations running beside it and from the slower decisions of the extracted comparator was not measured. The tables below are those of the schematic, before the core was drawn.

The CI run of commit 47aef8c, with the amplifier's output inverter 1.5 times wider and its compensation changed for the crossings of supply and temperature, took 1784 s of wall time and 218.7 CPU minutes (user 217.7, system 1.1). The spec group of signoff/pledith.toml took 1757 s. The modification times of its run folders give these sums of each run's wall time, with eight single-threaded runs sharing the 8 cores, so that each sum stands close to that bench's CPU time under this load (the CPU time of each bench was not measured apart): integrator 138.6 minutes over 33 runs (the longest 304 s), modulator 51.9 minutes over 6, comparator 12.0 over 63, comparator_clocked 8.2 over 3, switches 6.9 over 3 and amplifier 0.6 over 3. One integrator run at tt_1v20_27c with one other run beside it took 251 s of user time on commit 47aef8c and 229 s on commit 0066f52, from /usr/bin/time, so the wider inverter costs that bench about a tenth; the rest of the rise from 181.3 CPU minutes was not traced.

## One run of each bench

User time of `signoff sim signoff/pledith.toml BENCH --corner CORNER --samples 0 --out DIR`, from /usr/bin/time or the shell's `time`, on commit 7e83d5a. At most five other single-threaded runs shared the 8 cores at the same time. The modulator points are at a quarter of full scale (`--at fraction=0.25`).

| Bench | tt_1v20_27c | ss_1v08_m20c | ff_1v32_85c | Runs in CI | CPU minutes in CI, unloaded |
|---|---|---|---|---|---|
| amplifier | 4.6 s | 5.7 s | 3.4 s | 3 | 0.2 |
| comparator | 6.2 s | 6.5 s | 5.2 s | 66 (3 corners, 20 samples at each, 3 of the planted fault) | 6.6 |
| comparator_clocked | 94 s | 149 s | 124 s | 3 | 6.1 |
| integrator | 102 s | 118 s | 117 s | 33 (3 corners, 30 samples at tt) | 57 |
| switches | 72 s | 72 s | 85 s | 3 | 3.8 |
| modulator, with the logic run | 301 s | | | 4 (10, 25, 50 and 90 % at tt) | 20 |
| modulator, without it | | 215 s | 244 s | 2 (25 % at ss and ff) | 7.7 |

The modulator point at tt_1v20_27c splits into about 80 s for the logic run (46 of the 171 cells of the synthesised pledith_control, those with a pin that moves in normal operation) and about 220 s for the modulator run (292 clocks). The levers behind these figures are in the design failure note 'Modulator bench: CPU time'.

The comparator's parallel unit copies were merged into multi-finger devices in commit aa517b0. Its bench at tt_1v20_27c took 13.7 s of user time on the commit before (ff1631e) and 8.8 s on aa517b0, with nothing else running and the same threshold_shift_mv of 4.398; later changes of the bench took it to the 6.2 s of the table.

Budgets: a modulator point within 6 CPU minutes and an integrator run within 2 CPU minutes. Both hold on this table, the integrator with little margin at ss_1v08_m20c and ff_1v32_85c.

## Tolerances of the integrator bench

The integrator bench fits the offset from F at the end of each phase 2, a fraction of a millivolt, so it keeps the configuration's reltol=1e-4 and ngspice's default trtol of 7. Each looser setting below was tried on a copy of the deck at tt_1v20_27c, commit 7e83d5a, and each moved the offset at one input at least by 0.1 mV or more and the fitted pole α by 0.0005 or more, so none was kept.

| Setting in the deck | CPU | offsets at 10, 50, 90 % (mV) | α |
|---|---|---|---|
| reltol=1e-4, trtol 7 (kept) | 102 s | −0.293, −0.747, −0.914 | 0.99945 |
| reltol=2e-4 | 82 s | −0.443, −0.699, −0.931 | 0.99890 |
| reltol=3e-4 | 70 s | −0.136, −0.328, −0.534 | 0.99877 |
| reltol=1e-3 | 53 s | −0.890, −0.462, +0.242 | 0.99700 |
| trtol 14 | 89 s | −0.396, −0.702, −0.958 | 0.99894 |
| trtol 30 | 78 s | −0.468, −0.401, −0.410 | 0.99812 |

A copy of the deck that printed ngspice's rusage after each transient shows where an integrator run goes: about 33 s and 12,000 to 13,500 time points for each input's 31 clocks, and about 1.2 s for the supply ramp and the 250 ns before the clock starts. Running the three inputs in one transient would save little more than the two ramps.

## The whole of CI

`.ci/run` on a clean clone of commit c79b67d with an empty HOME, on this 8-core machine with nothing else running, 2026-12-23: verdict SIGNOFF OPEN, exit 0, after 1276 s of wall time (the spec check 1267 s of it), and 156.0 CPU minutes of user time and 0.5 of system time in the processes that it ran, from the shell's `times`. The CI run of commit 7e83d5a took 1283 s and 154.9 CPU minutes.

| Budget | Asked | Measured in the run of c79b67d | |
|---|---|---|---|
| wall time of `.ci/run` | 20 minutes | 21.3 minutes | missed |
| CPU time of `.ci/run` | 130 minutes | 156.4 minutes | missed |
| a modulator point | 6 CPU minutes | 3.6 to 5.0 minutes in single runs | met |
| an integrator run | 2 CPU minutes | 1.7 to 2.0 minutes in single runs | met |

The sum of the single runs in the table above is about 101 CPU minutes, so about a third of the CPU time in CI is the slowdown of eight simulations sharing the machine: in that run the 30 integrator samples at tt_1v20_27c took 2.4 to 3 minutes of wall time each, eight at a time, against 1.7 minutes alone. The times of the run files of that CI run looked as if signoff started the runs in the order of the rows, and the three clocked comparator runs, the last rows of the configuration, ran alone for the last two minutes. The project's rows in signoff/pledith.toml were then put longest runs first, to start the clocked runs earlier. `.ci/run` on a clean clone of that state (commit fe1c009, beside the locked files, so the lock check ran too) with an empty HOME gave SIGNOFF OPEN, exit 0, after 1303 s of wall time and 168.8 CPU minutes (user 168m16s, system 31s), with the same values in values.csv. The modulator points then ran last, so the order of the runs is not simply that of the rows, the reorder gained nothing, and the row order of commit c79b67d was put back. The two runs of the same benches differ by 12 CPU minutes, which is how much the slowdown of shared cores moves from run to run. Neither CI budget is met, and the item stands in signoff/pending as ci_time.