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
budget in all. Those runs are of matched cells, the same for every die, and for a while they ran
once a corner from a record in `build/model/blocks/` (`make typical` wrote tt in 2.0 to 2.4
CPU-min). The model bench then took 2.1 to 2.5 CPU-min a run at tt (with the transistor
enrollment) and 3.7 CPU-min for both dies at ss_cold (`signoff sim`, two dies at a time). Benches
share no results, so the record and `make typical` were removed, and every model run again
simulates its own matched blocks (Runs without the record, below).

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

## Runs without the record

Every model run now simulates its own matched column and noise at tt, and at its corner when that
is not tt, so about 20 CPU-min come back into CI. We looked for them first in the puf corner deck.

### Levers on the puf corner deck

Each lever was measured on the corner deck of die 1 (seed 1) at tt from `signoff sim
signoff/morkey.toml puf --corner tt`, extracted array with schematic decoder, switch, bias
generator and columns, rerun alone from a scratch copy of the deck. A lever was taken only where
all 48 reads (768 DOUT bits: 16 key reads and 32 pattern reads) were the same bit for bit, with 0
flips and 0 pattern errors. The CPU seconds are ngspice's own, on a host shared with other runs, so
the counts are the measure.

| Deck setting | Timepoints | Iterations | CPU s | Reads | Taken |
|---|---|---|---|---|---|
| analog clock through a kit buf_1 cell, as before | 7706 | 41810 | 547 | reference | |
| digital clock from a d_source file | 7577 | 34538 | 432 | the same 768 bits | no, time reversal at ss_cold |
| the same, with the 23 static command, address and mask inputs bridged without their kit cells | 7626 | 34659 | 458 | the same | no, see below |
| the same, with 200 ps bridge edges into the control drivers in place of 50 ps | 6966 | 31291 | 384 | | no, see below |
| digital clock, 2 ns step limit | 7094 | 34276 | 427 | the same | no, 1 % of CPU |

- The analog clock and its input cell switched twice a period, which cost few timepoints but many
  Newton iterations. The d_source clock gives its edges to the event queue alone, and it cut the
  iterations by 17 % and the timepoints by 2 %. Its edges are placed 0.1 ns after the
  old clock's mid-rail crossings, about where the old clock came out of its input cell.
- Bridging the static inputs without their kit cells saved no iterations, and the Icarus shim of
  d_cosim reported a time reversal at 195.1 ns (the start of Float), which ngspice prints as an
  error. Slower bridge edges saved 9 % of the iterations but met the same time reversal. Neither was
  taken, because a run with that error fails.
- A 2 ns step limit saved 6 % of the timepoints, but only 1 % of the iterations, and it moved the
  energy figure from 0.4512 to 0.4573 pJ/bit, so it was not taken either.
- The deck already saves only the 34 vectors that its figures read, and its end is 3 clocks after
  DONE, so neither gives more.

With the digital clock the kit cells after the removed one draw their mismatch afresh, and the
control edges move by a few picoseconds. The key read's common mode at the end of Close moved from
59.3 to 58.4 mV on die 1 and from 66.5 to 65.5 mV on die 2, and the energy from 0.4544 to 0.4512
and from 0.4175 to 0.4148 pJ/bit. The array's own draws, which come first, are unchanged.

### Whole runs

The digital clock was run at ss_cold (`signoff sim signoff/morkey.toml puf --corner ss_cold`),
where the Icarus shim of d_cosim reported a time reversal at 195.1 ns in the corner deck of both
dies, and the run failed. It was taken out, and the puf decks keep the analog clock through its kit
cell, whose reads and counts are those of the first row of the table above. No other lever of the
puf corner deck kept every read, so the CPU of the model's own blocks is not found.

The model bench, each run with its own matched blocks, was timed with `/usr/bin/time` around
`signoff sim signoff/morkey.toml model --corner tt -j 1` and the same at `--corner ss_cold`, both
dies one after the other on two cores (block parameters from schematic runs, mismatch of the
extracted array, cell without node plates):

| Corner | CPU for both dies | CPU a run | Block runs named in the log |
|---|---|---|---|
| tt | 546 s | 4.6 CPU-min, with the transistor enrollment | `model/typical` |
| ss_cold | 646 s | 5.4 CPU-min | `model/typical` and `model/corner` |

Counted from these runs, the model takes about 52 CPU-min in CI (two runs at tt at 4.6 CPU-min
and eight at the other corners at about 5.4) against about 20 with the record, and the tap-select
fault reruns the model at tt on both dies. The sign-off is thus counted at about 254 CPU-min on
the host speed of db32ad5's run, over the budget of 240.

### CI runs without the record

The clean-clone `.ci/run` of the first merge of the plated cell, the resized buffers and the runs
without the record (cell plates on VDDA) took 356.3 CPU-min in all: 8.2 for the tests, 347.4 for
`signoff/morkey.toml` in 48.8 minutes and 0.7 for `signoff/morkey_array.toml`, while another
layout run used two of the eight cores. It failed on its tap-select fault, whose model run
stopped in ngspice, and on a pending row that no longer failed, so its figures are not taken. 

The clean-clone `.ci/run` of cc18c56 (cell capacitors between q and qb, buffers with 0.81 pF
Miller capacitors), with an empty HOME, was green (SIGNOFF OPEN for `signoff/morkey.toml` with
ramp_agreement pending, SIGNOFF PASS for `signoff/morkey_array.toml`) and took 328.1 CPU-min in
all: 9.4 for the tests in 9.4 minutes, 318.0 for `signoff/morkey.toml` in 68.3 minutes and 0.7
for `signoff/morkey_array.toml`. Three design runs of two cores each shared the machine with it,
which is why its wall time is longer than before. That is 88 CPU-min over the budget of 240. The
overrun stands: it is recorded here and not met by dropping a corner, a sample or a figure's
precision. The tests grew from 4.7 to 9.4 CPU-min with the bitcell, parity and import tests, and
the sign-off from about 254 counted to 318 measured.

An earlier clean-clone run of the same commit, beside the same design runs, failed: the kernel
killed one of its ngspice processes for memory (puf at ss_cold, sample 1, ngspice exit -9), so
three rows of that run gave no value and its figures are not taken. A puf deck holds about 2 GB,
so eight of them with the design runs' own decks passed the machine's 23 GB.

### Runs with the split tail and the wire loads

The clean-clone `.ci/run` of 029fe92 (the loop bench by double injection, half of buffer B's tail
off in the key read, the wire loads between the blocks), with an empty HOME and nothing else on the
machine, failed: the model's column deck at ff_hot stopped on its last step on both dies
(`doc/design_notes.md`, Model), so power_up_errors and power_up_noise had no value there. It took
293.5 CPU-min in all with those two model runs cut short: 7.4 for the tests, 285.5 for
`signoff/morkey.toml` in 42.0 minutes and 0.6 for `signoff/morkey_array.toml`.

The clean-clone `.ci/run` of db07c68, with the column decks ending on a whole nanosecond, was
green (SIGNOFF OPEN for `signoff/morkey.toml` with ramp_agreement pending, SIGNOFF PASS for
`signoff/morkey_array.toml`) and took 371.6 CPU-min in all, alone on the machine: 8.9 for the
tests in 8.9 minutes, 361.8 for `signoff/morkey.toml` in 53.8 minutes and 0.9 for
`signoff/morkey_array.toml`. That is 131.6 CPU-min over the budget of 240, and the overrun stands.
The puf decks alone took 9665 s of ngspice CPU by their own counts (161 CPU-min for ten runs, 15.4
to 18.5 a run), with 45765 to 55912 iterations in a corner deck at 16 to 18 ms an iteration, and
the model's transients 1754 s. buffer_loop runs twelve .ac analyses a corner where the old deck ran
three, about 1.6 CPU-min against 1.4 with the extraction, and its fault reruns it at five corners.

## Budget by bench

| Bench | Runs in CI | Measured a run | Total |
|---|---|---|---|
| puf | 5 corners x 2 dies | 15.4 to 18.5 CPU-min in the CI run of db07c68 (ngspice's own count) | about 160 CPU-min |
| model | 5 corners x 2 dies, each with its own matched blocks | 4.6 CPU-min a run at tt with the transistor enrollment, 5.4 at ss_cold | about 52 CPU-min |
| bias_equivalent | 5 corners | 3.8 CPU-min with the estimate (7 before) | about 20 CPU-min |
| close_edge | 5 corners | 2 CPU-min | 10 CPU-min |
| flow | 1 | 10 to 12.5 CPU-min on two threads | 12 CPU-min |
| logic_bench, reset_test | 1 each | under 1 CPU-min | 1 CPU-min |
| leakage, bias_startup, switch_ramp | 11 | under 1 CPU-min | 8 CPU-min |
| buffer_loop | 5 corners | 1.6 CPU-min with its extraction (`signoff sim` at fs_cold, 12 .ac runs with KLU) | 8 CPU-min |
| faults: Miller capacitor (buffer_loop, 5 corners, 8 CPU-min), tap select (model at tt, 2 dies, 9 CPU-min), mask compare (logic bench) | | | about 18 CPU-min |
| drawn array (DRC, LVS, extraction, node capacitance, pass-width fault) | 1 | | 1 CPU-min |
| tests | 1 | 8.9 CPU-min in the run of db07c68 | 10 CPU-min |

The rows add to about 300 CPU-min, against 371.6 measured in the run of db07c68, so the rows other
than puf, which were measured on the cell without node capacitors, are low for the present design
and host.
