# CPU budget

CI is held to 240 CPU-min for the whole `.ci/run`, and `.ci/run` prints the CPU minutes of each
configuration from the child processes' times. We budget by count: ngspice prints its timepoints,
iterations and transient CPU seconds for every whole-macro deck (`enroll_*` and `corner_*` of the
puf bench), and one iteration of the whole macro costs about 11 ms on this machine.

## Levers measured

Each lever was measured on the same deck: the first 1000 ns of the enrollment deck of die 1 (seed 1)
at tt, one power-up with its 16 reads, schematic, with the 30-clock Ramp. The reads were compared
bit by bit with those of the first row.

| Deck setting | Timepoints | Iterations | CPU s | Reads |
|---|---|---|---|---|
| default solver, pulse clock with 0.1 ns edges | 4270 | 19160 | 325 | reference |
| KLU | 4269 | 19004 | 213 | the same 256 |
| KLU, reltol 2e-3 | 3815 | 17248 | 195 | 3 differ, not taken |
| KLU, 2 ns step limit | 4110 | 18595 | 199 | the same, not taken (7 %) |
| KLU, sine clock | 2306 | 13532 | 142 | 2 differ, not taken |
| KLU, clock without corners, 0.35 ns edges | 2337 | 13622 | 147 | the same 256, taken |
| the same with a 2 ns step limit | 2038 | 12772 | 147 | 2 differ, not taken |

The pulse source sets a breakpoint at each of its four corners a period, and each breakpoint cuts
the step, so half of the timepoints came from the clock alone. The clock is now
`vdd/2 (1 + tanh(10 sin(wt)))`, which crosses mid-rail at the same times with 0.35 ns edges and
has no corners. The margin after DONE was cut from 40 clocks to 3. The Ramp phase went from 40 to
30 clocks, which still brings the rail to 95 % before the first read (the `rail_first_read` row).

## Whole-macro decks

One puf run is an enrollment deck at tt (two power-ups, 32 reads) and a corner deck (one power-up,
16 reads and the pattern test of 32 writes and 32 reads). `signoff sim signoff/morkey.toml puf
--corner tt` on both dies, with the 40-clock margin still in place, gave:

| Deck | Timepoints | Iterations | CPU s |
|---|---|---|---|
| enrollment | 4909 to 4947 | 28814 to 28985 | 316 to 325 |
| corner, tt | 8188 to 8268 | 45729 to 45869 | 437 |

That is 12.7 CPU-min a puf run before the margin cut. The clean-clone `.ci/run` of 20b2a05, with
the extracted array and eight decks at a time on 8 cores, gave 324 to 381 CPU s for the enrollment
deck and 456 to 556 CPU s for the corner deck, 13.4 to 15.1 CPU-min a puf run. The extracted array
costs about 20 % more an iteration than the schematic one (`doc/design_notes.md`).

## Whole CI run

The clean-clone `.ci/run` of 20b2a05 took 192.4 CPU-min of sign-off in 31.9 minutes on 8 cores:
191.9 CPU-min for `signoff/morkey.toml` and 0.5 CPU-min for `signoff/morkey_array.toml`, after 1.3
minutes of tests. Each whole-macro ngspice process holds 2.2 GB and the block benches 1.5 to
2.3 GB, so eight at once take about 18 GB of the machine's 23. A second clean-clone `.ci/run`, of
8923b46 and alone on the machine, took 202.2 CPU-min in 30.3 minutes and gave the same figures.

## Enrollment without the sequencer

The puf and model benches enroll with a deck that drives the macro's controls from sources at the
sequencer's phase lengths, as the column bench does, and reads the cells at the start of the first
read. Its two power-ups took 82 s of CPU on both dies at tt against 316 to 381 s for the enrollment
through the sequencer and the sense amplifiers, and gave the same e, ones and mask (`signoff sim
signoff/morkey.toml puf --corner tt`). `make enroll` still enrolls through the sequencer.

## CI runs with the model, the logic and the flow

The clean-clone `.ci/run` of 42c707d took 243.6 CPU-min of sign-off in 34.9 minutes on 8 cores,
243.1 for `signoff/morkey.toml` and 0.5 for `signoff/morkey_array.toml`, over the budget of 240.
Its enrollment decks took 87 to 103 CPU s and its corner decks 563 to 718 CPU s, with ten
ngspice processes and the flow's two threads on eight cores. The column bench's bisection then
started from a linear estimate (seven transients in place of eleven), and the flow was held to two
threads (`doc/design_notes.md`, CPU of the benches).

The clean-clone `.ci/run` of c99df44, with both cuts, took 285.4 CPU-min of sign-off in 39.3
minutes, 284.9 for `signoff/morkey.toml` and 0.5 for `signoff/morkey_array.toml`, alone on the
machine. Its puf decks did exactly the work of the run before (7706 timepoints and 41810
iterations in the corner deck of die 1 at tt in both runs) but took 27 % more CPU: 116 to 149 s
for the enrollment decks and 708 to 896 s for the corner decks. The host ran slower during that
run, and the same decks took 82 s and 504 to 516 s when run two at a time. At the CPU of the run
of 42c707d, the cuts would bring the sign-off to about 228 CPU-min. A third clean-clone
`.ci/run`, of d8ea85f (the same code, with only the docs and the pending list changed), took
219.2 CPU-min in 30.9 minutes with the same figures, within the budget. Two runs of one commit
thus differed by 66 CPU-min on this host, which is wider than the margin that the budget leaves.

## Regeneration noise

The model bench's regeneration noise is counted by deck: 128 noisy cells, the switch, decoder and
bias generator and eight columns, from 0 to 60 ns after the decision. One deck at ss_cold
(`signoff sim signoff/morkey.toml model --corner ss_cold`, rerun alone):

| Deck | Timepoints | Iterations | Transient CPU s |
|---|---|---|---|
| sources on all six devices, 2 ns holds | 781 | 2596 | 37.5 |
| no sources on the access pair, taken | 782 | 2591 | 29.8 |
| all six devices, 4 ns holds, not taken (sigma 2.5 % low) | 625 | | 27.6 |
| no sources | 467 | 1820 | 13.5 |

Three decks, 384 reads, hold sigma to about 13 % either side at 90 % (1.75 to 2.31 mV about 2.00 mV
at tt, model bench, schematic cells). With the table deck and the flicker run, one noise call takes about 1.6 CPU-min at ss_cold
and 1.4 at tt. The model bench first ran the typical column and noise in every run and the corner
ones in both dies' runs: 4.8 CPU-min a run at tt and 5.6 at ss_cold, about 40 CPU-min over the
budget in all. Those runs are of matched cells, the same for every die, so they now run once a
corner: `make typical` records tt in 2.0 to 2.4 CPU-min, and the first die's run at each other
corner records its corner for the second. The model bench then took 2.1 to 2.5 CPU-min a run at tt
(with the transistor enrollment) and 3.7 CPU-min for both dies at ss_cold (`signoff sim`, two dies
at a time).

## CI runs with the regeneration noise

The clean-clone `.ci/run` of ff8abe9 ran from a folder named with capitals, where the puf decks
ran without their sequencer (`doc/design_notes.md`, A checkout path with capitals), so its CPU
is not counted here. The clean-clone `.ci/run` of db32ad5, from a folder named with capitals
and alone on the machine, took 221.5 CPU-min in all, within the budget of 240: 1.7 CPU-min for `make typical`,
219.2 for `signoff/morkey.toml` in 34.9 minutes on 8 cores and 0.6 for
`signoff/morkey_array.toml`, after 4.3 minutes of tests. Its regeneration decks took 54 to 93 CPU
s of transient a corner (three decks), and every model run at tt and the second die's run at each
other corner took the matched blocks from their record.

The clean-clone `.ci/run` of e2e49f3, which changed no deck (the same 7706 and 7712 timepoints in
the corner decks of die 1 at tt and ff_hot), was green but took 277.1 CPU-min: 2.5 for `make
typical`, 273.9 for `signoff/morkey.toml` in 43.4 minutes and 0.7 for `signoff/morkey_array.toml`,
after 6.2 minutes of tests. Its corner decks took 688 and 725 CPU s against 595 and 598 in the
run of db32ad5, 16 to 21 % more for the same work, as the host ran slower. The budget of 240 is thus
met by db32ad5's run and missed by 37 CPU-min on e2e49f3's: the sign-off sits within the spread of
this host's speed, and a run on a slow host goes over the budget.

## Budget by bench

| Bench | Runs in CI | Measured a run | Total |
|---|---|---|---|
| puf | 5 corners x 2 dies | 11 to 14 CPU-min | about 125 CPU-min |
| make typical | 1 | 2.0 to 2.4 CPU-min | about 2.4 CPU-min |
| model | 5 corners x 2 dies | 3.7 CPU-min for both dies at a corner other than tt, 2.1 to 2.5 a run at tt with the transistor enrollment | about 20 CPU-min |
| bias_equivalent | 5 corners | 3.8 CPU-min with the estimate (7 before) | about 20 CPU-min |
| close_edge | 5 corners | 2 CPU-min | 10 CPU-min |
| flow | 1 | 10 to 12.5 CPU-min on two threads | 12 CPU-min |
| logic_bench, reset_test | 1 each | under 1 CPU-min | 1 CPU-min |
| leakage, buffer_loop, bias_startup, switch_ramp | 16 | under 1 CPU-min | 11 CPU-min |
| faults: Miller capacitor (buffer_loop, 5 corners), tap select (model at tt, 2 dies, with its own typical blocks), mask compare (logic bench) | | | about 12 CPU-min |
| drawn array (DRC, LVS, extraction, node capacitance, pass-width fault) | 1 | | 1 CPU-min |
| tests | 1 | 4.7 CPU-min with the column bench and the regeneration source checks | 5 CPU-min |
