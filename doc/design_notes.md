# Design notes

Each failure that we met while designing the macro, with its cause and the fix that the design
now carries. All figures are from schematic simulations at the corner named.

## Bitcell

- **Node capacitance below 3.5 fF.** With pull-ups of 0.42/1.0 um the cell node measured 3.1 fF
  at word-line close (single-cell .ac at tt, rail at 0 V, nodes at 0.13 V), which sampled too much
  kT/C noise for the edge cells. The pull-ups went to 0.42/1.5 um, which gives 3.8 fF and also
  lowers their mismatch and their weight in the decision.

## Bias generator

- **Start-up overshoot.** The floating buffer output (0.4 V) was snapped onto the discharged bus
  and kicked the Miller node to -0.35 V through Cc, so the output overshot to 0.6 V and the bias
  error at word-line close was 16 to 33 mV at tt. The output is now held at VSS while the buffer is
  off, the tail was raised to about 40 uA for slew rate, and the second stage was rebalanced.
- **Presetting the buffer nodes to VDD while off.** With both input gates at 0 V the pair then
  conducted into its diode load and drew 100 uA while off. The idea was dropped.
- **Phase margin read 5.6 deg high.** A loop gain read from the closed loop misses the mirror pole
  in the feedback path. The bench breaks the loop at the feedback resistor with equal and opposite
  injected currents, which agrees with an L/C break within 0.04 deg.
- **Bias error of 2.0 mV at ss_cold in the unbiased pass.** The tap node recovered slowly from the
  kick of the input pair's tail, and the reference took about 8 ns to start. The string current was
  tripled and the reference devices shortened from L 1 to 0.5 um, giving 0.33 mV.
- **Vcm of 119.9 mV at ss_cold and sf_hot** after that change. The top resistor was shortened
  (l 47.9 to 47.5 um), giving 120.8 mV.
- **Bitlines at -0.17 V when measured at the word line's 50 % point.** PASS turns off on the same
  edge, so the floating bitlines follow the word-line coupling. The bench measures just before the
  Release edge.
- **dV(8) of 14.3 mV, not the 24 mV first aimed at.** Every tap is a fixed fraction of VDD, and Vcm
  must stay at or above 0.12 V at 1.62 V while Vcm + dV(15) stays at or below 0.18 V at 1.98 V, which
  caps the step near 2 mV. The bias gain of the cell is about 1.17 (a 16 mV level difference moved
  the flip point by 18.7 mV, single cell, tt), so 14.3 mV still gives a bias equivalent near 16 mV.

## Switch

- **Rail step on preset overshoot.** The gate first went down to 0.35 V and the rail jumped by
  0.5 V. The detector (uA into fF) was too slow for an unthrottled pull-down. A current-limited fast
  pull-down, a wide detector pfet, a throttle gate and a done latch fixed it.
- **Rail pulled to -0.6 V with the one-column load.** The gate step coupled through the Miller
  capacitor. The discharge nfet is now held on during the preset.
- **Negative leakage figure at ff_hot.** The idle controls started at 0 V and stepped at 1 ns, so
  the sense amplifier tail floated and coupled into the bitlines. The bench holds the idle levels
  from time zero.
- **Ramp reference on through the whole readout.** The reference and the starved gate drive
  ran for as long as PWR_EN was high, and the switch drew 10.2 uA from 220 to 330 ns, after the
  ramp (switch_ramp deck with the switch on its own supply, tt). A second, weak copy of the header
  (0.42/1 against a 0.42/1 sink of the reference) now fires once the gate is about 0.4 V past the
  header's turn-on level, which happens only after the rail has settled. A latch then opens the
  reference and a 0.42/1 nfet holds the gate at VSS. With PWR_EN rising at 30 ns, the latch fires
  at 164 ns at tt, 218 ns at ss_cold and 130 ns at ff_hot, each after the rail has reached 95 %,
  and the switch then draws only leakage. Over the 16 reads of `benches/read_energy.sp` its mean
  supply current is -4 nA at tt and ss_cold, 26 nA at ff_hot, 15 nA at sf_hot and -28 nA at
  fs_cold, where a negative mean is current into the switch supply.
- **Ramp 8 % slower with the reference switch in series.** The second pfet that opens the
  reference cut its current, and the rail 10 to 90 % time went from 75.4 to 81.4 ns at tt. Both
  series pfets are now 2/0.5, which gives 75.5 ns.

## Column

- **Sense amplifier favoured the previous DOUT by about 48 mV.** A NAND set-reset latch loaded the
  two amplifier outputs unequally, depending on its state. Identical low-threshold inverters now
  feed a NOR latch, and inputs of +/-1 mV resolve correctly from both initial states.
- **Sense amplifier offset of 15 mV sigma.** The 1/0.5 um latch devices dominated. All latch devices
  are 4/0.5 um, giving 6.4 mV (30 samples at tt).
- **Bitlines coupled above VDD** by 0.12 V at tt when PRE_N rises. Smaller precharge devices reduced
  it. What remains is harmless.
- **Read energy of 0.27 pJ a column a read.** A single-column deck at tt (16 cells, data that
  toggles every read) gave 0.20 pJ a read in the sense amplifier, 0.066 pJ in the precharge and
  0.037 pJ in the output latch, so the 4/0.5 latch nodes took three quarters of it. The amplifier
  is now 2/0.5 throughout with a starved tail, and the output latch and driver are minimum size.
  The same deck gives 0.094, 0.059 and 0.013 pJ, and the whole-array deck
  `benches/read_energy.sp` gives 46.6 pJ in the 16 columns for 16 reads at tt (one die, seed 1),
  and 36.9, 59.9, 36.7 and 58.7 pJ at ss_cold, ff_hot, sf_hot and fs_cold. The puf bench at tt
  on one die (seed 1, run outside signoff, with the sequencer that still precharges during a
  40-clock ramp) gives 0.412 pJ/bit against 0.533 before, with no pattern errors and no flips.
- **Smaller latch devices raised the offset.** With the 4/0.15 tail, a 2/0.5 nfet and 1/0.5 pfet
  latch gave 11.8 mV sigma, and the 1/0.5 pfet alone 8.3 mV. With the bitlines at VDD the input
  pair runs at a large overdrive and low gm/Id, so the latch mismatch reaches the input with
  gain. A 0.42/2 tail starves the pair to near threshold, which took the 4/0.5 sizes from 6.8 to
  5.3 mV and lets 2/0.5 devices reach 7.6 mV. Each figure is from 30 columns in one deck on the
  kit's mismatch section at tt (seed 1), read with a staircase of +/-30 mV in 2 mV steps up and
  down (1 mV for the 6.8 and 7.6 mV figures). The flip points up and down agree within one step,
  and a column without mismatch reads +/-1 mV correctly from both initial states.
- **Slower decision with the starved tail.** SAE to DOUT takes 1.9 ns at tt and 2.6 ns at ss_cold
  (single-column deck, full bitline split), against 0.6 and 0.9 ns before. DOUT is taken at the
  end of the 10 ns SENSE clock, so this is kept.
- **Bitlines kicked above VDD at SAE.** The bitline that stays precharged peaks 0.16 V above VDD
  at tt and 0.20 V at ff_hot on the SAE edge (0.13 V at tt with the first sizes, single-column
  deck). This stays well short of forward bias of the precharge devices' drains and is left as it
  is.

## Sequencer and decoder

- **Address and WL_EN changing on one edge.** At ss_cold, moving from row 3 to 4 opened row 7 to
  0.46 V for 170 ps. A is now loaded on the falling clock edge, and the writes run from row 15 down,
  so that the first write reuses the row that the last read left open. The largest unselected word
  line is 1 mV at tt and ss_cold.
- **All controls low at the operating point.** d_cosim outputs start at 0, so PRE_N was low and PASS
  off for the first 0.28 ns. The wrapper inverts RAIL_DIS, BUS_DIS, PASS and PRE_N, and kit inverters
  restore them.
- **Time reversal in the Icarus bridge at ss_cold.** A d_cosim delay of 10 ps let Icarus run ahead of
  SPICE time (159 errors in 4.9 us). A 300 ps delay, which stands for the flip-flops' clock-to-output
  time, gives none.

## Whole-macro runs

- **Three minutes of subcircuit expansion for each deck.** Without the kit's own start-up settings,
  ngspice spent 150 s expanding the macro. The decks now run with `ngbehavior=hsa` and
  `ng_nomodcheck`, as the kit's ngspice set-up asks, and expansion takes 7 s.
- **Transient steps held at 0.1 ns.** A `.tran` step of 0.1 ns also capped the internal step. With a
  1 ns step the first 150 ns of a power-up took 29 s instead of 58 s.
- **trtol of 1 in every deck with the sequencer.** ngspice lowers trtol from 7 to 1 in any deck with
  XSPICE devices, which tightened the step control of the whole macro against the decks without
  them. `set xtrtol=7` keeps the usual value, and a power-up took 82 s instead of 117 s.
- **Repeated time points in the waveform table.** ngspice took two steps closer than the 8 printed
  digits resolve (at 2.15541 us in the ff_hot run of the second die), and the table reader refused
  the file as garbled, so the whole run gave no figures. The tables are written with 13 digits, and
  the reader keeps the later of two samples at one printed time and still refuses time that runs
  backwards.
- **Buffer offset larger than the bias.** In the first enrollment at tt (seed 1) buffer A sat 24 mV
  below its input, so the bus levels were 123.5 and 135.4 mV with SEL_BL, the reverse of the intended
  order, and the pass-BL reads fitted a threshold of x = +9.5 mV instead of a negative one. A 30-seed
  operating point of the bias block gave 6.7 and 5.8 mV sigma for buffers A and B. From the kit's
  expressions and each device's gm, the input pair (8/0.5) gave 4.1 mV and the nfet mirror loads
  (6/0.5, at a higher gm/Id than the pair) 4.8 mV. The window that selects a cell is dV plus the
  offset of A less the offset of B, so with dV = 14.3 mV each die got its own window, and the
  efficiency of the two dies came out at 0.72 and 0.56. The window stays centred, which is why the
  ones held at 44 to 47 %. The pair is now six repeated 20/0.5 fingers a side, the loads 8/2, the
  sink 15/0.5, the tail 18/0.25, Cc 0.97 pF and the string four times wider. The same 30 seeds give
  0.99 and 1.23 mV sigma. The Bias-phase current rose from 314 to 384 uA at tt, the phase margin at
  fs_cold fell to 64.3 deg and the bias error at ss_cold rose to 0.49 mV.
- **Start-up kick of the wide input pair.** With the wider pair, the tail's charging current flowed
  through the pair's gate capacitance into the string and pushed the taps to 0.5 V (6.3 mV error at
  tt). The wider string and tap switches fixed it. Eight fingers a side gave 8.7 mV at ss_cold and
  60.4 deg at fs_cold, so six were kept, and Cc of 0.97 pF trades the fs_cold margin against ss_cold
  settling (0.81 pF gave 59.5 deg, 1.38 pF gave 4.9 mV).
- **Cell nodes and rail driven to -0.4 V at Release.** When the 16 word lines, PASS, BIAS_EN and
  RAIL_DIS all fall on one clock edge, the charge of 256 access channels and the pass devices lands on
  the cell nodes and bitlines, and the rail, now floating, follows through the n-well. At tt the nodes
  went from 0.12 V to -0.39 V and recovered to -0.27 V before the ramp. The decisions still follow the
  cells' mismatch (98.9 % of the selected cells enrolled the sign of their pull-down and pull-up
  offset), but the swing is close to forward bias of the node junctions. This is open: closing the
  word lines while PASS and the buffers still hold the bitlines, and keeping RAIL_DIS on until the
  Ramp phase, are the next changes to try.
- **Bias equivalent of the column bench above the limit.** The column bench finds 28.1 to 35.4 mV at
  tt for dV = 14.3 mV, a bias gain near 2.2, where a single cell with ideal sources gave 1.17 and the
  whole-macro enrollment at seed 1 fits about 10 mV for an effective dV of 11.5 mV. The benches differ
  in the Release edges and loads, which the swing above makes important. The cause is open, and the
  row stands in `signoff/pending`.
- **Energy 2 % over the limit.** One unbiased power-up and 16 reads took 130.5 pJ at tt (0.51 pJ/bit):
  3.4 pJ in Reset, 27.7 pJ in Bias (the two buffers draw about 280 uA), 1.5 pJ in Release, 19.3 pJ in
  the Ramp and 78.7 pJ in the 16 reads. A read discharges one bitline of each pair nearly to 0 V in the
  10 ns ACCESS clock, and the switch's ramp reference keeps drawing about 12 uA while PWR_EN is high.
  The row stands in `signoff/pending` until one of these is cut.
- **Flips at fs_cold and at the hot corners.** In the clean-clone CI run the two dies flipped 26 and
  21 selected cells at fs_cold, 0 and 4 at ff_hot, 1 and 6 at sf_hot and 0 and 1 at ss_cold, with none
  at tt. The column bench gives a bias equivalent of only 0.4 to 3.6 mV at ff_hot and sf_hot, so at
  hot the stored bias hardly moves the decision, which is then made by pull-down subthreshold current
  in the dead time between Release and the ramp (a risk that the plan names). The fs section makes the pull-ups fast and the pull-downs
  slow, so the pull-up pair, which counts at 0.2 of the pull-down pair at tt, weighs more there. The
  row stands in `signoff/pending` until the shift x(c) - x(tt) is measured cell by cell.
