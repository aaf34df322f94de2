Design review
=============

The plan was read by reviewers with no part in it, who worked concrete cases through it by hand.
A second reading of the plan added R11 and R12, and a reading of the reordered release sequence
added R13 to R17. A review of the built macro added R18 to R22, and a reviewer new to the design
added R23 to R27. A review of the noise model added R28 to R31, and a fresh reviewer of the changed
budgets added R32 to R36. Readings of the loop bench and of the energy added R37 and R38. Each case below is kept with the fix that the design carries and the test or run
that covers it. Where the part that covers a case is not built yet, the case stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a constant starved slope the header gate had to fall by abs(Vtp) before the rail moved,
       so the first row could open onto an unpowered array.
     - high
     - The header gate is preset to a replica of VDD - abs(Vtp), and a kit capacitor from the rail to
       the gate sets the ramp. The Ramp phase is 40 clocks.
     - ``puf`` prints ``rail_first_read_pct`` at every corner. ``switch_ramp`` prints the 10 to 90 %
       time with the whole array and with one column. ``bias_equivalent`` prints ``ramp_ns``.
   * - R2
     - kT/C sampled on each cell node when the word lines close dominates the decision noise.
     - high
     - Cell node capacitance of 3.5 fF or more. The schematic cell has 3.8 fF (single-cell .ac at tt),
       the extracted array 4.73 fF.
     - The extracted array's node capacitance is a project row of ``morkey_array.toml`` (at least
       3.5 fF). The ``model`` bench prints the sampled noise, the noise at the decision point, the
       node gain and the smallest margin in noise sigmas at every corner. The decision noise turned
       out larger than the sampled part, so the node capacitance was raised with capacitors between
       q and qb (R29).
   * - R3
     - With each side driven by its own buffer, the window is centred on the buffers' offset
       difference, which skews the ones and costs margin.
     - high
     - Fixed roles: buffer A makes Vcm + dV, buffer B makes Vcm, and a bus select swaps the sides.
       B drives both buses in the unbiased pass.
     - ``bias_equivalent`` prints the unbiased flip point with and without 5 mV forced on buffer A,
       held by the project row ``buffer_offset_rejection``. The ones row on two dies. The whole-macro
       runs also showed that each buffer's own offset (6 to 7 mV sigma in the first sizes) sets the
       window of each die. The buffers were resized to 1.0 and 1.2 mV sigma (30-seed operating point
       of the block at tt).
   * - R4
     - A pull-up weight that moves between the skewed corners spreads x(c) - x(tt) and flips cells.
     - high
     - Long, weak pull-ups (0.42/1.5 um). The column bench puts the pull-up weight at 0.09 to 0.34
       and the access weight at -0.075 to -0.1 over the five corners.
     - The flips row at every corner. ``bias_equivalent`` prints ``pullup_weight`` and
       ``access_weight``. The ``model`` bench prints the spread of x(c) - x(tt) at every corner.
   * - R5
     - The kit scales nfet mismatch with geometry, so a small pull-down pair alone overshoots the
       efficiency limit.
     - medium-high
     - Pull-downs sized from the kit's expressions, now 0.5/0.2 um for 31.6 mV a device (R16).
     - ``tests/test_kit.py`` prints the delvto spread of each device type over the array and the cell
       offset sigma. ``puf`` prints ``cell_offset_sigma_mv``.
   * - R6
     - The kit's sf section is fast nfet and slow pfet in content, so a write check there sits at the
       easy corner.
     - medium-high
     - Weak pull-ups and pass devices of twice the access width.
     - ``tests/test_kit.py`` prints the thresholds of each section and checks which device is slow.
       The pattern row at fs_cold. The fs section at 1.62 V and 105 C is a crossing outside CI.
   * - R7
     - A mask kept only in flip-flops is lost at every reset.
     - high
     - Mask load port (MASK_IN, MASK_WE), FAIL on a key read with no mask.
     - ``logic_bench`` loads a mask through MASK_IN after a reset and reads the key, and checks FAIL
       for a key read with no mask and for a mask of 127 bits. The puf bench does not see KEY,
       because the d_cosim wrapper has no KEY outputs.
   * - R8
     - The pfet-input buffer ran out of input range at ss_cold.
     - medium
     - Vcm of 0.12 to 0.15 V, input pair of L 0.5 um or less with its n-well on its source.
     - ``bias_startup`` and ``buffer_loop`` at ss_cold.
   * - R9
     - The CI budget left out the model bench and the planted faults.
     - medium
     - Budget by count of passes.
     - ``.ci/run`` prints the minutes of each configuration and their sum, which
       ``doc/cpu_budget.md`` records with every bench and fault counted.
   * - R10
     - Writing and reading the pattern row by row cannot catch a stuck address bit.
     - low
     - All 16 rows are written, then all 16 read.
     - The pattern rows. The decoder fault ``tests/faults/decoder_a1_inverter.patch`` (the A1
       inverter on A0) was tried once outside CI with ``signoff sim signoff/morkey.toml puf --corner
       tt`` in a patched copy. The first die gave 119 pattern errors and 8 flips, so the pattern
       rows catch it. The second die's run was stopped when the machine ran out of memory and gave
       no figures.
   * - R11
     - A cell offset sigma at the 27 mV floor leaves about 4 % of dies with fewer than 128
       selected cells at a 16 mV window.
     - medium
     - The floor is 30 mV at a 16 mV window. The drawn pairs give about 35 mV.
     - ``tests/test_kit.py`` holds the cell offset sigma to 30 to 52 mV. The project row
       ``cell_offset_sigma`` holds ``puf.cell_offset_sigma_mv`` on both dies.
   * - R12
     - With precharge left on in idle, VDD reaches the unpowered array through the precharge devices,
       and a bench of the switch and array alone misses that path.
     - medium
     - Precharge is off and the bitlines are held at VSS through the pass devices in power-down,
       idle and reset.
     - ``leakage`` holds the switch, the array and the 16 columns in the idle state, and counts the
       current through the header and the precharge devices.
   * - R13
     - A slow word-line edge in Close puts about 0.5 pC a side of access channel charge on the
       buses, twice that on buffer B in the key read, so the nodes' common mode at the end of Close
       differs between enrollment and the key read.
     - high
     - The word lines close while PASS and the buffers still hold the bitlines, with a slow edge
       made in the decoder, and the buffers source the charge. PASS falls one clock later (Float),
       and precharge waits for the end of the ramp.
     - ``close_edge`` prints the lowest node and the common-mode difference between the passes on
       the whole array (project rows ``close_node_min`` and ``close_common_mode``). ``bias_equivalent`` loads
       each bus and word line as the whole array does and prints ``close_node_min_v`` (project row
       ``column_close_node_min``). ``puf`` prints the common mode at the end of Close in both
       enrollment passes and the key read.
   * - R14
     - The CPU budget cannot hold the whole-macro cost of about 26 CPU-min a puf run.
     - high
     - KLU, a clock without corners, a 30-clock Ramp and a 3-clock margin after DONE bring a puf
       run to 13.4 to 15.1 CPU-min on the extracted array. The enrollment deck then drove the
       controls from sources at the sequencer's phase lengths and read the cells at the end of the
       ramp, which gave the same e on both dies in about a fifth of the CPU (counts in
       ``doc/cpu_budget.md``).
     - ``.ci/run`` prints the CPU minutes of each configuration and their sum. ``puf`` prints
       ngspice's timepoints, iterations and CPU seconds of both decks.
   * - R15
     - The bias equivalent at sf_hot sat less than one bisection step above its 10 mV floor.
     - medium
     - The reordered sequence keeps the stored bias at the hot corners. The default code stays 8,
       which gives 13.1 to 20.9 mV at the five corners and 12.9 to 21.9 mV at the crossings.
     - ``bias_equivalent`` at every corner, and at the crossings of ``make crossings``.
   * - R16
     - The window, the corner shift, the noise and e do not close together at a cell offset sigma
       of 35 mV.
     - medium
     - Pull-downs of 0.5/0.2 um give a cell offset sigma of 44 to 46 mV on the two dies, and the
       pull-up and access weights are printed at every corner.
     - ``cell_offset_sigma`` on both dies. ``bias_equivalent`` prints ``pullup_weight`` and
       ``access_weight``. The ``model`` bench prints the smallest margin in noise sigmas and the
       spread of x(c) - x(tt) at every corner.
   * - R17
     - Buffer B drives both buses in the key read, and a phase margin taken with one bus misses it.
     - medium
     - B's output stage is sized for both buses, and half of B's tail is off when B drives both,
       so its first stage's gm halves with the doubled load.
     - ``buffer_loop`` takes B's loop with both buses and all word lines open, which is kept after
       every resize.
   * - R18
     - The regeneration noise was taken at a state that the cell never passes through: the cell held
       balanced at the rail of the decision, 57 pA a side at ss_cold, while the ramp charges the
       nodes at about 0.1 uA.
     - high
     - The regeneration noise is taken along the power-up: seeded transients of 128 matched cells
       on a ladder of forced offsets, driven by the real switch, decoder and bias generator, with a
       channel-noise source on each pull-down and pull-up sized from that device's own ``.noise``
       density at its bias, and a probit fit with its 90 % interval. The noise row takes the upper
       end, with the sampled kT/C part and flicker added.
     - The ``model`` bench prints both estimates, the interval and each deck's flip point at every
       corner. ``tests/test_regeneration.py`` compares each source's density with ``.noise`` in weak
       and moderate inversion.
   * - R19
     - The model's bias gain followed where its lanes started, 1.183 to 1.417 over six dies.
     - high
     - Every lane is moved onto its flip point before the column is read, from a start that is the
       same for every die; one gain for every die.
     - ``tests/test_column_bench.py`` holds the gain against the bisection of ``bias_equivalent`` at
       codes 8 and 4. ``model_agreement`` on four further dies at tt, outside CI
       (``doc/design_notes.md``, Model).
   * - R20
     - The window moves too much between dies: 10.6 to 18.0 mV of bus difference at code 8 over six
       dies.
     - high
     - Not built yet: the bias generator is to be designed for 1 mV sigma of bus difference.
     - Stands in ``signoff/pending``.
   * - R21
     - The default window leaves thin margins at both ends.
     - medium
     - Not built yet: b(tt) near 20 mV and e near 0.65 with 6.3 noise sigmas of margin.
     - Stands in ``signoff/pending``. The ``model`` bench prints the smallest margin of each noisy
       enrollment.
   * - R22
     - The sign-off table called the extracted-array runs schematic.
     - low
     - Each bench lists the leaf blocks that its deck uses: ``puf`` the drawn array and the
       decoder, switch, bias generator and columns; ``model`` also the bitcell and pass pair of its
       matched column and noise runs.
     - The benches' cell lists in ``signoff/morkey.toml`` and the README's results table, which
       names the netlist of each row.
   * - R23
     - No default code puts the window 2 mV inside 10 to 30 mV over corners, crossings and dies
       together, partly because the string hangs from VDD.
     - high
     - Not built yet: a dV that does not follow VDD and a window budgeted over corners, crossings
       and dies.
     - Stands in ``signoff/pending``.
   * - R24
     - The margin was counted on a noiseless enrollment.
     - high
     - Each die is enrolled ten times with seeded noise at tt; the error row takes the worst count
       and the noiseless enrollment is kept for the agreement on e.
     - The ``model`` bench prints the errors and the smallest margin of every noisy enrollment at
       every corner.
   * - R25
     - A test of the noise formula cannot catch a wrong scale of the realised source, and the probit
       interval assumes independent reads.
     - medium-high
     - A known-answer test of the source construction on one device and a capacitor; each deck
       fitted alone; the cells driven by the real switch and decoder.
     - ``tests/test_regeneration.py`` holds the variance over seeds within 10 % of the integrated
       ``.noise``, and reads a source of twice the variance far outside that band. The ``model``
       bench prints each deck's flip point and sigma.
   * - R26
     - More node capacitance would break the buffer's phase margin and the energy.
     - medium-high
     - The node capacitance was raised with the buffers resized together (a preset second-stage
       gate and a foot switch in each buffer, Rz of 5 um), and the node gain and both noise parts
       were measured at two capacitances and three connections before it was drawn.
     - ``buffer_loop`` (buffer B on both buses) at every corner, ``energy`` at tt, ``bias_startup``
       and ``close_common_mode`` at every corner; the table of ``doc/design_notes.md`` (Bitcell,
       Node capacitance at two values).
   * - R27
     - The transient noise at the stated precision does not fit the CPU budget as counted.
     - medium
     - 384 reads a corner in three decks, 2 ns holds, no sources on the access pair. Every model
       run simulates its own matched column and noise (R28).
     - ``.ci/run`` prints the CPU minutes of the tests and of each configuration, and
       ``doc/cpu_budget.md`` counts them.
   * - R28
     - The model bench wrote its matched column and regeneration noise to a record under a key of
       its inputs, and later runs took the record, with tt written by ``make typical`` before the
       sign-off. Both dies at every corner, and the tap-select fault, were judged on a simulation
       that their own run did not make, and an input missing from the key would have left a stale
       record unseen.
     - high
     - The record is removed. Every model run and every code-sweep run simulates its own matched
       blocks at tt and at its corner, and ``make typical`` is gone, so ``.ci/run`` runs only the
       tests before ``signoff run``. The CPU that this costs is partly found in the puf corner deck
       (``doc/cpu_budget.md``).
     - The model bench prints the folder of each block run that it made. ``tests/test_model.py``
       no longer has a record to test, and no code of ``morkey/`` reads or writes one.
   * - R29
     - At 3.37 mV of power-up noise (ff_hot, sf_hot) zero errors needed a window that the corners
       cannot hold.
     - high
     - Two anti-parallel MIM capacitors between q and qb, 1.0 x 1.3 um each, drawn over the cell
       with each top plate strapped to the other node on metal 4. A capacitor between the nodes
       adds only differential capacitance and does not move the flip point with its own mismatch;
       plates on a supply changed the ramp timing and, on VSS, let the pull-ups decide.
     - The ``model`` bench prints the sampled, regeneration and flicker noise, the node gain and
       the pull-up weight at every corner, and the project row ``power_up_noise`` holds the total
       to 2.4 mV on both dies at every corner. ``tests/test_bitcell.py`` moves the flip point by a
       plate's mismatch sigma and checks it against the cell offset budget.
   * - R30
     - The model's e was below the transistors' on every die.
     - medium
     - Not built yet: the parity offset and the gain of the extracted array against the schematic
       column are to be modelled. The drawn cell's parity offset is now held within 0.5 mV by the
       project row ``array_node_symmetry``.
     - Stands in ``signoff/pending``. ``model_agreement`` on the fixed dies in CI.
   * - R31
     - ``morkey/model.py`` imported ``morkey/regeneration.py``, which imported the model back inside
       a function for its command line.
     - low
     - The column bench of matched cells and the balanced-cell deck that both use moved into
       ``morkey/matched_cell.py``, below both.
     - ``tests/test_imports.py`` walks every import of the ``morkey`` package, at top level and
       inside functions, and fails on a circle. Its own cases catch and name a circle in a made-up
       package and in a copy of ``morkey`` with the old import put back, pass a package without
       one, and fail on a file that does not parse.
   * - R32
     - A window of 20 to 23 mV on every die cannot hold with 1 mV of bus spread.
     - high
     - Not built yet: the window budgeted for the lowest and highest dies, with 0.9 mV sigma of
       bus difference or less from a mechanism other than larger pairs alone.
     - Stands in ``signoff/pending``.
   * - R33
     - A dV taken from a threshold, or from a resistor into a diode, moves the wrong way with
       temperature.
     - high
     - Not built yet: dV from a self-biased reference that does not follow VDD and rises with
       temperature against the cell's own gain.
     - Stands in ``signoff/pending``.
   * - R34
     - Buffer B on about 5 pF could not hold phase margin, bias error and energy as it stood.
     - high
     - Buffers A and B resized together: each second-stage gate is preset by a follower while the
       buffer is off and its loads return through a foot switch, so the bus does not overshoot at
       start-up, Rz went from 4 to 5.5 um and Cc from 0.97 to 0.81 pF, and half of B's tail runs
       only in enrollment. The first pass settles at the ff, 105 C, 1.62 V, high-RC crossing
       (0.53 mV), with 63.3 to 77.8 deg at the corners and 63.0 deg or more at the crossings.
     - ``buffer_loop`` at every corner (every mode of A and B), ``bias_startup`` and
       ``close_common_mode`` at every corner, ``energy`` at tt, and ``make crossings`` for the ss,
       -40 C, low-RC crossing outside CI.
   * - R35
     - A raised window would starve e on the widest die.
     - medium-high
     - Pull-downs of 0.5/0.185 um for 48.8 mV of pair sigma in the kit's expressions.
     - ``cell_offset_sigma`` on both fixed dies, and e on both fixed dies in CI.
   * - R36
     - The CPU table did not add up, and CI ran over its aim of 240 CPU-min (221.5 and 277.1 CPU-min
       on two clean-clone runs).
     - medium
     - Budget from measured costs. A digital clock for the puf decks kept every read at tt but
       failed at ss_cold, so it was not kept. An overrun is recorded, never
       met by dropping a corner, a sample or precision.
     - ``.ci/run`` prints the CPU minutes of the tests and of each configuration, and their total
       against 240. ``doc/cpu_budget.md`` records the counts of each lever and run. The clean-clone
       run of cc18c56 took 328.1 CPU-min, so the overrun stands.
   * - R37
     - The loop bench read A + Zout/Zfb: 68 deg for B on both buses at fs_cold, against 50.
     - high
     - Double injection. Half of B's tail is off on both buses.
     - ``tests/test_loop.py``, ``buffer_loop``.
   * - R38
     - Energy held only without wiring between blocks: 0.5083 pJ/bit on die 2 with wire loads.
     - medium
     - Wire loads between blocks. Half of B's tail is off in the key read.
     - ``energy`` of ``puf`` at tt.
