# Design notes

Each failure that we met while designing the macro, with its cause and the fix that the design
now carries. All figures are from schematic simulations at the corner named.

## Bitcell

The cell is a 6T cell whose pull-down pair carries the decision, with a MIM plate on each node.

| Device | W/L (um) | Reason |
|---|---|---|
| Pull-down pair | 0.5/0.185 | 34.5 mV delvto sigma a device in the kit's expressions, so the cell offset sigma is 48.8 mV with the pull-up term (48 to 52 mV, inside the project row's 30 to 52 mV); W/L 2.7 against 0.84 for the access device keeps reads from flipping the cell |
| Pull-up pair | 0.42/1.5 | 7.4 mV sigma a device and a small weight in the decision at every corner; weak, so writes through the pass and access devices win |
| Access pair | 0.42/0.5 | weak against the pull-down for read stability |
| Node plates | cap_mim_m3_1, 1.0 x 1.3 | 3.3 fF each (2.0 fF/um2 on the plate grown by 0.15 um each way), bottom plate on its own node and top plate on the other, so 6.7 fF lie between q and qb and their own mismatch does not move the flip point |

Figures of the drawn cell on the two fixed dies (die 1, die 2), from the commands named, each run
simulating its own matched blocks, with the buffers before their Miller capacitors were cut to
0.81 pF (the figures of the CI run of cc18c56 are in the Model section):

| Figure | Value | Run |
|---|---|---|
| Noise of one power-up at tt: sampled, regeneration (upper end of 90 %), flicker, total | 0.692, 1.119, 0.540, 1.423 mV (2.89 mV without capacitors) | `signoff sim signoff/morkey.toml model --corner tt`, model, schematic cell |
| The same at ff_hot and sf_hot | 0.865, 1.408, 0.585, 1.753 mV; total 1.588 mV | the same with `--corner ff_hot` and `--corner sf_hot` |
| Node gain, pull-up weight at tt | 1.059, 0.096 | the same, tt |
| Errors in 10^6 power-ups, worst of ten noisy enrollments, and smallest margin | 0 and 0 with 7.90 and 8.23 noise sigmas at tt, 0 and 0 with 6.37 and 6.64 at ff_hot | the same, tt and ff_hot |
| Model e against the transistor enrollment | 0.7852 against 0.7500, 0.8164 against 0.8203 | the same, tt, extracted array |
| Bias window at code 8 | 13.18 to 13.58 mV | the same, tt |
| e, ones, flips, pattern errors at tt | 0.7500 and 0.8203, 48.96 and 47.62 %, 0 and 0, 0 and 0 | `signoff sim signoff/morkey.toml puf --corner tt`, extracted array |
| Energy of a power-up and 16 reads | 0.4824 and 0.4985 pJ/bit | the same |
| Cell offset sigma | 51.24 and 50.49 mV | the same |
| Node capacitance | 14.08, 16.69 and 12.10 fF at tt, ss_cold and ff_hot | `signoff run signoff/morkey_array.toml`, extracted |

- **Power-up noise too high for zero errors.** The sampled kT/C and the regeneration noise both
  fall about as C^-1/2, and 3.37 mV at ff_hot and sf_hot needed a factor of about 0.71, so the node
  capacitance had to double. Each node now has a MIM plate over its own half of the cell. The first
  plates (1.0 x 1.85 um, 4.6 fF) gave 9.7 to 13.1 fF extracted (tt, ss_cold,
  ff_hot), 2.2 to 2.5 times the 4.4 to 5.3 fF before, which would have loaded each bus with 3.4 pF
  at ss_cold against the 2.7 pF that the buffers are sized for. The 1.0 x 1.3 um plates on VDDA gave 8.46 to
  11.31 fF, 1.9 to 2.1 times (node_capacitance bench, `signoff run signoff/morkey_array.toml`,
  extracted). Drawn between q and qb, the same plates give 12.10 to 16.69 fF in that bench, which
  holds the other node still and so counts both capacitors in full. A bus sees them only through the
  difference between BL and BLB, and in the key read, where B drives both buses to one level, not
  at all.

- **Cell offset sigma too low for the widest window.** At 26.4 mV of window a sigma of 45 mV gives e
  of about 0.56, and three binomial sigmas would take it under 0.50. The pull-downs went from
  0.5/0.2 um to 0.48/0.19 um, 44.7 mV to 49.7 mV of pair sigma in the kit's expressions, but the
  first fixed die then drew 52.62 mV (49.63 mV on the second, puf bench at tt, extracted array),
  over the project row's 52 mV. They are now 0.5/0.185 um, 48.8 mV in the kit's expressions. Every
  redrawing reorders Magic's devices and so deals each fixed die new draws. For the final drawing
  the two dies give 47.41 and 51.28 mV, from an operating point of the puf bench's own enrollment
  deck (its header, seed and netlist with the new extracted array, `measure.offset_sigma` with
  the pull-up weight of 0.2), which reproduced 52.62 and 49.63 mV on the drawing before. The first
  die thus sits 0.6 mV under the 48 mV that we aimed at, inside the row.

- **Plates on VSS made the pull-ups decide.** With the top plates on VSS the nodes lagged the ramp
  (0.40 V at 1.12 V of rail in the model's matched column at tt), stayed below the pull-down
  threshold until the rail was nearly up, and the cell decided 83 ns after the ramp began. The
  column bench gave a pull-up weight of 0.675 and a bias equivalent of 21.9 and 24.6 mV at code 8
  (`signoff sim signoff/morkey.toml bias_equivalent --corner tt`, schematic), against about 0.2 and
  17 mV before, and the model's matched column no longer settled: lane bl was still 12 mV from its
  flip point after six transients (`signoff sim signoff/morkey.toml model --corner tt`). A single
  matched cell with the bitlines held at 0.13 V through Close and a 75 ns ramp (tt, schematic) gave
  a pull-up weight of 0.21 without plates (0.5/0.2 pull-downs) and 0.09, 0.16, 0.32, 0.50 and 0.73
  with VSS plates 0.6, 0.8, 1.0, 1.15 and 1.3 um long, and a bias gain of 1.64 with the 1.3 um
  plates against 1.17 without. With the top plates on VDDA the ramp lifts both nodes through the
  plates, which are matched, and the same cell gives a pull-up weight of 0.065 and a bias gain of
  1.03. The plates are now on VDDA. They hold the same charge at the end of a power-up either way
  (the low node's plate is charged to VDD instead of the high node's), so the energy is unchanged.

- **The plate's own mismatch moves the flip point.** The decision is sensitive to the capacitance of
  each node towards each supply. The forced test of `tests/test_bitcell.py` (matched cells on a
  ladder of forced pull-down offsets, with the single-cell deck above) moves the flip point by
  -1.69 mV for 0.072 fF more from q to VDDA, which is one sigma of the plate at the 2.8 % of C over
  sqrt(W L) that we budget for the MIM. Both plates together take the cell offset sigma from 49.75
  to 49.81 mV. With the plates on VSS the same step gave 6.82 mV. The kit's ngspice library draws
  only 0.47 % over sqrt(W L) (sw_mm_cmim), 0.012 fF a plate, so the transistor runs see less. The
  model reads only delvto and does not see the plates' mismatch. The same deck gives 2.37 mV for
  0.04 fF more from q to VSS and -0.95 mV for 0.04 fF more from q to VDDA, so a difference between
  the two nodes' wiring to the supplies shows up in the decision (see Array layout).

- **Node capacitance below 3.5 fF.** With pull-ups of 0.42/1.0 um the cell node measured 3.1 fF
  at word-line close (single-cell .ac at tt, rail at 0 V, nodes at 0.13 V), which sampled too much
  kT/C noise for the edge cells. The pull-ups went to 0.42/1.5 um, which gives 3.8 fF and also
  lowers their mismatch and their weight in the decision.

- **Cell offset sigma at the floor of the window.** With 0.5/0.25 um pull-downs the cell offset
  sigma was 35 to 36 mV, and the review's case R16 showed that the window, the corner shift and the
  noise do not close together there. The pull-downs went to 0.5/0.2 um, which gave 44.4 and
  45.7 mV on the two dies (puf bench at tt, extracted array) and lowered the relative weight of the
  pull-up and access pairs. The efficiency rose from 0.60 and 0.65 to 0.72 and 0.75.

- **Node capacitance at two values.** We compared the node gain and the noise parts at
  two values and three connections of the node capacitance on the model bench (`signoff sim
  signoff/morkey.toml model --schematic`, both fixed dies, block parameters from schematic runs).
  Every added capacitor was a netlist change of the bitcell only, run on the schematic array.

  | Cell | Corner | Sampled | Regeneration, upper end | Flicker | Total | Node gain | Pull-up weight | Errors in 10^6 (die 1, die 2) |
  |---|---|---|---|---|---|---|---|---|
  | no plates, 0.5/0.2 pull-downs | tt | 1.66 mV | 2.31 mV | 0.49 mV | 2.89 mV | 1.18 | 0.22 | 972, 663 |
  | the same | ff_hot | 1.75 mV | 2.82 mV | 0.59 mV | 3.37 mV | 1.09 | 0.10 | 1231, 6949 |
  | the same | sf_hot | 1.79 mV | 2.80 mV | 0.56 mV | 3.38 mV | 1.12 | 0.12 | 1647, 5770 |
  | MIM 1.4 x 1.4 um from each node to VSS | tt | 2.37 mV | 3.57 mV | 0.55 mV | 4.32 mV | 2.55 | 2.01 | 0, 0 at e 0.41 |
  | MIM 1.0 x 1.3 um from each node to VDDA, 0.5/0.185 pull-downs | ff_hot | 1.25 mV | 1.79 mV | 0.51 mV | 2.25 mV | 1.02 | 0.049 | 2, 1 |
  | the same | sf_hot | 1.20 mV | 1.91 mV | 0.45 mV | 2.30 mV | 1.03 | 0.045 | 3, 1 |
  | two anti-parallel MIM 1.0 x 1.0 um between q and qb, 0.5/0.185 pull-downs | tt | 0.75 mV | 1.01 mV | 0.54 mV | 1.37 mV | 1.05 | 0.086 | 0, 0 |
  | the same | ff_hot | 0.93 mV | 1.37 mV | 0.58 mV | 1.75 mV | 1.04 | 0.073 | 0, 0 |
  | the same | sf_hot | 0.87 mV | 1.17 mV | 0.57 mV | 1.56 mV | 1.07 | 0.088 | 0, 0 |
  | the same | ss_cold | | | | 1.13 mV | 1.10 | 0.124 | 0, 0 |
  | the same | fs_cold | | | | 1.20 mV | | | 0, 0 |

  The bias window at code 8 was 14.5 to 17.0 mV without plates and 14.6 to 14.8 mV with plates on
  VDDA or between the nodes, and 36.3 and 50.9 mV with plates on VSS. Capacitance from a
  node to either supply changes how fast the ramp lifts that node, so both its value and its
  mismatch enter the decision. A capacitor between q and qb adds only to the differential
  capacitance, which both noise parts see, leaves the common-mode timing of the ramp as it was, and
  looks the same from either side, so its own mismatch cannot move the flip point. With two
  anti-parallel 1.0 x 1.0 um capacitors the smallest margin after ten noisy enrollments was 6.57
  noise sigmas (ff_hot, die 2) and the shift x(c) - x(tt) at most 0.41 mV sigma (ss_cold). On two
  further dies (`--seed 5`) it gave zero errors at tt, ff_hot and sf_hot with margins of 5.68 to
  10.4 sigmas and a model e error of 0 and 0.0078. We took the capacitors between the nodes,
  at 1.0 x 1.3 um, and drew them with each top plate strapped to the other node's plate on metal 4,
  the two straps crossing the cell's axis at two heights (Array layout).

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
- **Bus droop in Close with buffer B on both buses.** With all 16 word lines falling in about
  12 ns, the channel charge of the access devices (roughly 0.5 pC a side) pulled the buses from
  134 mV to 14 mV in the key read, because the class-A output of buffer B sources at most its
  90 uA bias. The cell nodes' common mode shifted by -177 mV over Close against -56 mV in the
  enrollment passes (close_edge bench, tt, schematic). A word-line edge of about 24 ns in the
  decoder brought the key read to -50 mV and the enrollment passes to -56 mV.
- **Class-AB output by a coupled source gate.** We tried a MIM capacitor from x to the source gate,
  with a 100 kohm resistor to pbias, and half the quiescent source current. The gate sat at VDD
  while the buffer was off and took several RC times to come down, so the bus from power-down
  reached only 50 mV after 40 ns of the Bias phase. A switch holding the gate at pbias for the
  first 40 ns fixed the start, but the loop then rang by 100 mV on the bus and had not settled at
  the close edge (close_edge bench, tt). The output stage was returned to class A.
- **Longer output source device for loop gain.** A 48/0.5 source instead of 24/0.25 raised the DC
  loop gain of B from 37 to 49 dB at sf_hot, but the phase margin with both buses fell to 46 deg
  (buffer_loop bench, sf_hot). It was not kept.
- **Buffer A running in the key read.** A was enabled by BIAS_EN alone, so the key read drew about
  160 uA for a buffer that drives nothing. A is now enabled only when SEL_BL or SEL_BLB is set, and
  its tail and source gates are switched from pbias with a transmission gate and pulled to VDD when
  off. With the final output stage the bias generator draws 254 uA in the key read against 441 uA
  in enrollment (bias_startup bench, tt).
- **Code-15 step of the loop bench not measuring buffer A.** The step set SEL_BLB and the code bits
  with `alter ... dc={vdd}` inside the control block, where the deck parameter is not evaluated.
  With A gated by the selects it read 231 deg at 1.5 GHz, which is a loop with A off. The step now
  takes the supply level from an operating point.
- **Phase margin read near 360 deg.** With buffer A's Miller network on the wrong node, the
  unwrapped phase passed -180 deg and the bench printed 352 to 370 deg, a pass. Every margin is now
  folded into -180 to 180 deg before the worst is taken, and that case reads -8.5 to 9.6 deg. The
  design reads 72.1 to 81.7 deg for A and 70.2 to 78.4 deg for B on both buses (buffer_loop bench,
  five corners, schematic).
- **Stored difference larger than the bus difference.** At the end of Close the cell difference
  exceeds the settled bus difference by 1.3 % of dV at tt and by 3.8 % at ss_cold (0.46 mV at code 8
  and 0.92 mV at code 15 at ss_cold, bias_startup bench, schematic). The error scales with dV and is
  the same in both enrollment passes, so it scales the bias rather than shifting the window. It is
  open against the 0.5 mV bias error budget at code 15 at ss_cold, ff_hot and fs_cold, and at code 8
  the close_edge bench gives 0.50 mV at ff_hot.
- **Common mode of the key read at the 1.62 V corners.** The load current steps up when the word
  lines start to fall, and buffer B, carrying both buses, recovered from that droop with an
  overshoot that was still present when the access devices turned off. With the 24/0.25 source and
  15/0.5 sink (90 uA) the key-read nodes ended 6.0 mV (sf_hot) and 7.2 mV (ss_cold) less negative
  than in enrollment, against a target of 5 mV. A gate RC on the decoder's slow current source to
  soften the step delayed the edge by 18 ns, because the 7 uA reference must charge the 150 fF
  gate, and was dropped. Output stages 1.5 times wider (36/0.25 source, 22.5/0.5 sink) gave 1.3 to
  2.7 mV over the five corners, but the bus at the close edge then missed its settled level by
  1.13 mV at ss_cold (bias_startup bench), over the 1 mV limit. Widening B alone gave 1.5 mV at
  sf_hot but a stored-difference error of 1.2 mV, because A and B then droop differently in
  enrollment. Both output stages are now 1.25 times wider (30/0.25 source, 18.75/0.5 sink, about
  126 uA at tt), which gives 3.6 mV at ss_cold and 3.1 mV at sf_hot with a start-up error of
  0.92 mV at ss_cold (close_edge and bias_startup benches, schematic).
- **Common-mode figure of the close bench.** The enrollment passes sit dV/2 (7 mV at code 8) above
  the key read by design, so the bench compares the shift of the nodes' common mode from the bus
  common mode at the close edge. It also prints the absolute common modes, which differ by 3.3 to
  6.5 mV over the five corners.
- **Energy of the key read above the 35 pJ aimed at.** From the start of Reset to the end of Float
  the bias generator and the decoder take 48.7 pJ at tt (42.8 and 5.9 pJ, close_edge bench,
  schematic). Buffer B draws about 187 uA (61 uA tail, 126 uA output stage) and the string and
  reference about 60 uA for the 10 clocks of Bias, Close and Float. A class-AB output would cut the
  quiescent part, but the attempt above failed, and this is open.

The buffers were then resized for the cell with doubled node capacitance. Until that cell is in
the array, we designed against a scratch copy of the bitcell with a `cap_mim_m3_1` of 1.4 x 1.4 um
from each node to VSS, simulated as the schematic array. With the word lines open and the pass
devices on, that load is 2.83 pF a bus against 1.60 pF for the present schematic cell (.ac of the
array alone at tt, buses at 0.134 V), so B carries about 5.7 pF in the key read. On the present
load the scratch set-up gave the figures of the present design (B on both buses 70.6 deg at
fs_cold, bias error 0.80 mV at ss_cold, schematic).

- **Phase margin of B on the doubled load.** With the earlier buffers, B on both buses had 69.1 to
  72.0 deg at the five corners but 61.9 deg at ss_cold_low_rc, against 65 deg aimed at (buffer_loop,
  scratch load). Rz of 5.5 um instead of 4 um gave 67 deg or more everywhere, but the bias error at
  word-line close rose to 2.6 mV at ss_cold and 3.0 mV at ff_hot_low_vdd_high_rc (bias_startup).
  Halving B's tail in the key read (half of it switched from pbias_a) gave only 64.5 deg, and the
  key-read bus then slewed so slowly that it stood 36.6 mV short at the close edge (ss_cold).
- **Bus overshoot at start-up.** The waveforms showed why the bias error would not take a larger
  Rz. While off, x was held at VSS, so at BIAS_EN the sink was off while the source already ran.
  The bus rose open loop at the source current until the first stage had slewed Cc up to the
  sink's threshold, about 0.8 V at 60 uA, and reached 358 mV in pass BL and 301 mV in the key read
  at ss_cold before it came back down to 134 and 120 mV. x is now preset while off by an nfet
  follower from VDD to about one threshold below VDD (0.81 V at ss_cold, where x runs at 0.81 V),
  so the sink conducts at once. In the first run with the preset the bus peaked at 149 to 169 mV,
  from the tap kick alone, and the bias error at ss_cold is now 0.17 mV against 0.77 mV.
- **Supply current while off with the preset.** A preset x above the pair's threshold conducted
  back through the idle pair into the diode load. The bias block then drew about 23 uA more at tt and
  100 uA more at ff_hot 10 to 15 ns after turn-off, and 37 uA more in the key read at ff_hot through the
  idle buffer A. The two loads of each buffer now return to VSS through one foot switch (10/0.5)
  that opens with the buffer, so the path is cut. The block alone at ff_hot with 2.8 pF a bus then
  draws 2.63 uA 2 us after turn-off against 2.54 uA before, after a preset charge that averages 39 uA
  from 10 to 20 ns after turn-off, and the key read draws 254.7 uA at tt against 254.0 uA before.
- **Bypass capacitor on A's input.** A MIM capacitor of about 0.5 pF on in_a absorbed most of the
  tap kick at ss_cold and raised A's margin to 84 deg or more, but at ff_hot_low_vdd_high_rc the
  high-resistance string recharged it with a time constant of about 10 ns, and the bias error of
  the first pass rose to 1.31 mV. It was removed.
- **Rz for the doubled load.** With the preset, Rz of 5 um (both buffers) holds the bias error,
  and gives B on both buses 65.3 deg at ss_cold_low_rc.

The buffers as they now stand, on the scratch load of doubled node capacitance (schematic,
`signoff sim` with a scratch configuration of that load, one bench at a time):

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold | Crossings |
|---|---|---|---|---|---|---|
| Phase margin, A (deg) | 73.2 | 75.1 | 76.5 | 78.8 | 68.2 | 66.4 to 83.6 |
| Phase margin, B on one bus (deg) | 75.9 | 76.3 | 82.4 | 83.0 | 68.5 | 66.9 to 91.6 |
| Phase margin, B on both buses (deg) | 73.0 | 72.5 | 76.7 | 74.3 | 72.0 | 65.3 (ss_cold_low_rc) to 82.9 |
| Bias error at word-line close (mV) | 0.18 | 0.17 | 0.26 | 0.37 | 0.05 | 0.12 to 0.27, and 1.01 at ff_hot_low_vdd_high_rc |
| Common-mode difference at the end of Close (mV) | 3.05 | 1.31 | 2.61 | 2.09 | 1.61 | not run |
| Lowest node through Close (V) | 0.103 | 0.092 | 0.108 | 0.089 | 0.117 | not run |
| Bias block in the key read (uA) | 254.7 | 177.5 | 363.5 | 217.7 | 294.7 | |

The crossings are ss_cold_low_rc, ff_hot_low_vdd_high_rc, sf_cold_high_vdd and fs_hot_low_vdd of
`crossings/morkey_crossings.toml`. On the present load (schematic array) the same buffers give
67.5 to 85.5 deg at the five corners. The bias error of 1.01 mV is that of pass BL, the first
power-up of the bench, which starts from the operating point with x fully preset. At 1.62 V and
105 C with high resistors the preset lies about 0.28 V above where x runs, and the loop, at 24 MHz
of unity gain there, has not caught up by the close edge. It stays in `signoff/pending`.

- **Energy on the doubled load.** One unbiased power-up and 16 reads took 108.8 and 112.9 pJ
  (0.425 and 0.441 pJ/bit) on the two dies at tt (`signoff sim` of the puf bench with the scratch
  load, schematic array): Reset 4.06 and 4.07, Bias 25.52 and 28.35, Close 14.12 and 15.17, Float
  4.34 and 4.79, Ramp 17.11 and 17.16, reads 43.65 and 43.36 pJ. Buffer A was already off in the
  key read. The same run gave e of 0.418 and 0.426 with the node capacitors on VSS, below the
  0.5 of the efficiency row, which is the cell's own figure and not the buffers'.

The cell then took its two anti-parallel MIM capacitors between q and qb, drawn and extracted,
which puts about 2.7 pF on each bus with the word lines open and couples the two buses through
the cells in enrollment. The figures below are on the extracted array with the schematic bias
block.

- **First pass at ff_hot_low_vdd_high_rc on the extracted array.** Pass BL left BIAS_BL 1.0 mV and
  BIAS_BLB 1.47 mV below their settled levels at word-line close, against 1 mV, and the second pass
  0.35 mV (`signoff sim crossings/morkey_crossings.toml bias_startup --corner
  ff_hot_low_vdd_high_rc`). We ran a copy of the bench's deck, stopped at 270 ns, with the buffer
  nodes saved. The tail's start pulled both taps to -0.19 V through the gates of the input pairs,
  but they were back by 75 ns and stood 0.26 mV above their settled levels at the close edge, so
  the string is not what is slow. pbias took about 12 ns to reach its level, and x slewed from its
  preset of 1.26 V to its running level of 0.72 V by about 80 ns, so the bus only began to rise
  10 ns into Bias and was at 53 mV 20 ns in. From 100 ns on, BIAS_BLB closed in with a time
  constant of 8 to 10 ns, with 2.25 mV between in_b and fb_b at 119 ns against 0.29 mV settled. The
  loop itself was still settling, linearly, when the word lines closed.
- **Fix by a smaller Cc.** Cc of both buffers is now 20 x 20 um (0.81 pF) instead of 22 x 22 um
  (0.97 pF), which raises the unity-gain frequency and the slew rate by about a fifth, and Rz is
  5.5 um instead of 5 um to hold the zero. Pass BL then gives 0.37 mV on BIAS_BL and 0.57 mV on
  BIAS_BLB at the crossing (scratch deck 0.63 mV). The phase margin falls by 3 to 5 deg.
  Lowering the preset of x toward its running level would shorten the start without costing
  margin, but the follower's level tracks VDD less the nfet threshold while the running level
  tracks the sink's threshold and current, and at ss_cold the two already agree, so it was left.

| Figure (command) | Corner | Before | After |
|---|---|---|---|
| bias_startup, mV (`signoff sim crossings/morkey_crossings.toml bias_startup --corner ff_hot_low_vdd_high_rc`) | ff_hot_low_vdd_high_rc | 1.47 | 0.57 |
| bias_startup, mV (`signoff sim signoff/morkey.toml bias_startup --corner tt`) | tt | 0.124 | 0.125 |
| array_node_symmetry, mV (same run) | tt | 0.20 | 0.20 |
| buffer_phase_margin, deg (`signoff sim signoff/morkey.toml buffer_loop --corner tt`) | tt | 74.8 | 69.6 |
| buffer_phase_margin, deg (`signoff sim signoff/morkey.toml buffer_loop --corner ss_cold`) | ss_cold | not rerun | 70.4 |
| buffer_phase_margin, deg (`signoff sim crossings/morkey_crossings.toml buffer_loop --corner ss_cold_low_rc`) | ss_cold_low_rc | not rerun | 62.7 |
| bias_startup, mV (`signoff sim signoff/morkey.toml bias_startup --corner ss_cold`) | ss_cold | not rerun | 0.084 |
| array_node_symmetry, mV (same run) | ss_cold | not rerun | 0.14 |
| close_common_mode, mV (`signoff sim signoff/morkey.toml close_edge --corner sf_hot`) | sf_hot | 2.58 | 2.51 |
| close_node_min, V (same run) | sf_hot | not rerun | 0.057 |
| buffer_offset_rejection, mV (`signoff sim signoff/morkey.toml bias_equivalent --corner tt`) | tt | not rerun | 0 |
| bias_equivalent, mV (same run) | tt | not rerun | 14.89 to 14.90 |

- **Margin short of its aim.** B on both buses at ss_cold_low_rc has 62.7 deg with the smaller Cc,
  above the 60 deg limit but short of the 65 deg aimed at, and the clean-clone `.ci/run` of
  cc18c56 gives 63.4 deg at fs_cold and 69.6 to 76.3 deg at the other corners. The other crossings
  of bias_startup and buffer_loop were not rerun after the change.
- **Miller fault patch.** The patch moved to the new lines and still fails buffer_phase_margin at
  7.4 deg (buffer_loop at tt on a patched copy, schematic).
- **Energy.** One unbiased power-up and 16 reads take 0.4823 and 0.4992 pJ/bit on the two dies
  (`signoff sim signoff/morkey.toml puf --corner tt`, extracted array), within the 0.5 limit but
  above the 0.47 aimed at. By phase: Reset 4.65 to 4.67, Bias 25.49 to 28.36, Close 14.1 to 15.2,
  Float 4.42 to 4.79, Ramp 21.87 to 22.2 and reads 52.6 to 52.91 pJ. Bias, Close and Float match
  the scratch-load run above, so the rise is in Ramp and the reads, outside the bias block.

### Loop gain by double injection

- **The loop bench read the forward gain alone.** buffer_loop drove equal and opposite currents
  into the two ends of each feedback resistor and took -v(out)/v(fb). Solving the two nodes gives
  A + Zout/Zfb, which leaves out the pole of the feedback resistor into the six fb gates and the
  loading of the output by that network. On a loop of known margin (an ideal amplifier of 100 V/V
  with a pole at 1 MHz, 1 kOhm into 2 pF, then 3 kOhm into a 0.5 pF gate, exact margin 20.86 deg)
  it read 51.2 deg. The circuit had been sized against that figure.
- **Double injection.** buffer_loop is now a command bench (`morkey/buffer_loop.py`). It breaks
  each loop between the buffer output and its feedback resistor, runs one .ac with a series voltage
  source and one with a shunt current source, and combines them by Middlebrook's formula,
  T = (Tv Ti - 1) / (Tv + Ti + 2), in `morkey/measure.py`. It reads 20.86 deg on the loop above at
  either end of the 3 kOhm resistor (`tests/test_loop.py`), and broken at the gate end of B's
  resistor it gave the same 50.32 deg at fs_cold as at the output end. It takes every buffer in
  every mode (pass BL and pass BLB at code 8, A at code 15, B on both buses) with the extracted
  array and the 16 columns (PRE_N high, SAE low) as load. KLU gives the same loop gain as Sparse 1.3
  to six digits and cuts a run to about 1.6 CPU-min a corner.
- **The fault it showed.** With the buffers of cc18c56, B on both buses had 62.9 deg at tt,
  62.3 at ss_cold, 69.8 at ff_hot, 72.3 at sf_hot and 50.3 at fs_cold, and 56.2 deg at
  ss_cold_low_rc, while every enrollment mode had 63.7 deg or more at the corners and crossings
  (the bench's deck run at each corner's header, extracted array; fs_cold also by `signoff sim`).
  At fs_cold the pfet pair is fast and cold (gm1 of 0.70 mS for the pair) and the nfet sink slow
  (gm2 1.6 mS at 147 uA). Above the Rz zero the first stage is loaded by Rz rather than Cc, and on
  two buses B crossed unity at nearly the frequency of one bus (116 against 122 MHz) but with
  14 deg more phase lag from the halved output pole.
- **Attempts.** B on both buses, in deg, from the same runs:

| B's compensation in the key read | fs_cold | ss_cold_low_rc | tt |
|---|---|---|---|
| as before (18 um tail, Cc 0.81 pF, Rz 5.5 um) | 50.3 | 56.2 | 62.9 |
| Cc doubled (20 x 40 um) | 56.6 | 75.1 | 76.6 |
| two thirds of the tail | 57.7 | 60.1 | 69.9 |
| half of the tail, Rz 4 um | 65.1 | 57.9 | 69.7 |
| half of the tail, Rz 7 um | 57.4 | 65.8 | 74.8 |
| half of the tail, Rz 5.5 um (kept) | 63.6 | 63.0 | 74.4 |
| a third of the tail | 72.5 | 67.2 | 79.0 |

  A third of the tail crossed unity at 26 MHz at tt and would leave the 1.62 V, 105 C crossings
  near 12 MHz, where the first pass already settles with little to spare, so it was not taken.
- **Fix.** B's tail is two 9/0.25 halves, and the second takes its gate from pbias_a, which is on
  only in the enrollment passes. With B on both buses its gm1 halves with the doubled load, and it
  crosses at 38 MHz with 74.4 deg at tt. The enrollment passes are unchanged. In the key read
  x stands 59 mV above d, so B sits 0.85 mV above Vcm at tt, the same on both buses, and the bias
  generator draws 30 uA less.

The buffers with the fix, extracted array (`signoff sim signoff/morkey.toml` at the corners and
`signoff sim crossings/morkey_crossings.toml` at the crossings, one bench and corner each):

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold | ss_cold_low_rc | ss_cold_high_vdd | ff_hot_low_vdd_high_rc | sf_cold_high_vdd | fs_hot_low_vdd |
|---|---|---|---|---|---|---|---|---|---|---|
| Phase margin, worst mode (deg) | 72.8 | 74.2 | 72.2 | 77.8 | 63.3 | 63.0 | 64.1 | 84.4 | 63.6 | 79.4 |
| Phase margin, B on both buses (deg) | 74.4 | 74.2 | 77.3 | 78.9 | 63.6 | 63.0 | 64.1 | 86.3 | 65.0 | 87.6 |
| Bias error at word-line close (mV) | 0.125 | 0.084 | 0.207 | 0.210 | 0.211 | 0.080 | 0.161 | 0.531 | 0.241 | 0.111 |
| Stored difference, larger parity (mV) | 0.201 | 0.143 | 0.246 | 0.153 | 0.207 | 0.225 | 0.222 | 0.044 | 0.197 | 0.225 |
| Common-mode difference at the end of Close (mV) | 3.87 | 3.80 | 2.30 | 3.73 | 2.94 | 3.72 | 2.23 | 2.94 | 1.60 | 1.90 |
| Lowest node through Close (V) | 0.070 | 0.060 | 0.075 | 0.057 | 0.084 | 0.059 | 0.086 | 0.048 | 0.094 | 0.050 |

- The common-mode difference rose by up to about 1 mV against the CI run of cc18c56 (1.27 to
  3.29 mV), because B recovers from the close-edge droop more slowly in the key read. It stays
  within 5 mV.
- The worst mode is now an enrollment mode at four of the five corners. The 65 deg aim is missed
  at fs_cold (63.3 deg, B in pass BL) and at three crossings (63.0 to 64.1 deg). The 60 deg
  limit holds everywhere.
- bias_equivalent at tt gave 14.93 to 14.97 mV and buffer_offset_rejection 0 mV. The puf bench at
  tt gave e 0.7500 and 0.8008, ones 48.96 and 47.80 %, no flips and no pattern errors, and
  0.4601 and 0.4749 pJ/bit, Bias, Close and Float taking 3.58, 1.89 and 0.60 pJ less than in
  cc18c56 on die 2. The new device changes the order of the bias generator's mismatch draws,
  so its dies are not those of cc18c56 (the array's are, since it comes first).
- The Miller-capacitor fault reads 2.7 deg for A at tt with the new measurement.
- The clean-clone CI run of db07c68, with the column's own bitline wiring, gave 63.39 deg at
  fs_cold (B in pass BLB) to 77.62 deg at sf_hot as the worst mode of each corner, and 63.59 to
  78.58 deg for B on both buses, and the planted Miller fault was caught.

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
- **One column's share ramps faster than the array.** With the capacitors between q and qb the
  whole array's rail took 86.3 ns from 10 to 90 % at tt and one column's share, driven by its own
  switch, 75.1 ns, 13.0 % apart against the 10 % of the ramp_agreement row (`signoff sim
  signoff/morkey.toml switch_ramp --corner tt`, extracted array). At ss_cold they were 103.3 and
  102.0 ns. The share carried only 3.1 fF of rail wiring, from the array before the capacitors. It
  now carries the extracted wiring of one column (26.3 fF on the rail, and 0.37 fF to the rail,
  0.50 fF to VSS, 0.31 fF to the bitline and 1.59 fF to the other node on each cell node), which
  gives 76.9 ns and 10.9 %. A header twice as wide (120 um) left the array at 85.9 ns and the share
  at 75.3 ns, so the header's drive is not what slows the array. The array's rail dips by about
  70 mV near 1.5 V at tt and near 1.3 V at ff_hot (`doc/rail_ramp.png`), before the 90 % point.
  We take the dip to be the cells deciding and charging the capacitors between their nodes, from
  its level and timing; the cells' current was not probed. At
  ss_cold the cells decide later, after 95 %, and the two ramps agree. The share's own switch
  carries one sixteenth of that burst, so it does not dip. The row stands in `signoff/pending`.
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
- **Channel charge of the close edge on the cell nodes.** With every word line falling in 0.25 ns,
  the access channel charge drove the cell nodes from 0.13 V to -0.34 V (close_edge bench, tt). The
  driver pull-downs now share a foot, which a mirrored current source discharges when WL_ALL falls,
  so the 16 word lines fall together and near linearly.
- **Timer-switched foot too slow at ss_cold.** A first version closed the fast foot switch after a
  timer of about 60 ns. With a 30 ns edge at tt the 90 to 10 % time was 31.6 ns at ss_cold, longer
  than Close. The fast switch is now closed by a detector when the foot falls below about one nfet
  threshold, where the access devices are off, so only the part of the edge that matters is slow.
  The edge takes 19.7 to 26.2 ns over the five corners.
- **Word-line step at the start of the close edge.** With the foot at 0 V while WL_ALL was high, the
  first drivers to turn on dumped their word-line charge onto it, and WL15 fell by 0.25 V in 2 ns.
  A follower now holds the foot one threshold below VDD while WL_ALL is high.
- **Unselected word lines in reads.** The shared foot rises by 30 to 40 mV while a selected row
  falls through the fast switch, and the unselected word lines follow it (decoder with 70 fF
  loads, tt, ss_cold and ff_hot). This is far below the access threshold. The read edges fall in
  0.15 to 0.19 ns against 0.25 to 0.33 ns before, and rise in 0.36 to 0.64 ns as before.

- **Pattern count missed setup at the slow corner.** The read-back was compared, counted and added
  to the error count in the clock that takes DOUT, 7.7 ns of logic after DOUT's 4 ns input budget,
  and setup missed by 2.08 ns (flow bench, routed and extracted, ss_n40C_1v60 with the 5 % derate).
  The compare is now registered and counted in the next clock, which is still inside Power down.
- **ADDR on a path to FAIL and KEY.** The first mask walk of the key read shared the row
  multiplexers of MASK and RESP, selected by ADDR when idle, so STA saw ADDR reach FAIL and KEY
  through the walk and setup missed by 1.18 ns. The walk now has multiplexers of its own.
- **START is taken without a synchroniser.** A START that changes inside the setup window of the
  clock edge can leave BUSY high with the sequencer idle (seen in an Icarus bench that changed
  START exactly on the edge). A synchroniser would add a clock to every command, so the host must
  drive START from the same clock. This is a condition of use in the datasheet.
- **Bias phase kept at 6 clocks.** A shorter Bias phase would save about 4.6 pJ a clock in the
  key read (254.7 uA of the bias block at tt). The slowest settling is at ff_hot_low_vdd_high_rc,
  where pass BL still stands 1.01 mV from its settled level at the end of the sixth clock on the
  doubled-capacitance load, and at ss_cold the first run of the preset buffers left 0.42 mV at the
  end of the fifth (waveform of bias_startup). The phase lengths and read timing are unchanged.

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
  RAIL_DIS all fell on one clock edge, the charge of 256 access channels and the pass devices landed
  on the cell nodes and bitlines, and the rail, then floating, followed through the n-well. At tt the
  nodes went from 0.12 V to -0.39 V. PRE_N then fell at the start of the ramp, so VDD reached the
  bitlines while the closed access devices still conducted into the unresolved nodes. The sequencer
  now has a Close phase (3 clocks) in which only the word lines fall while PASS, the buffers and
  RAIL_DIS hold, a Float phase (1 clock) in which PASS falls, and RAIL_DIS falls on the edge where
  PWR_EN rises. PRE_N stays high through the 30-clock Ramp and falls only in each read's PRE clock.
  With only this reorder (decoder edge still fast) the column bench gave 17.4 to 18.1 mV of bias
  equivalent at tt, but the nodes still stepped to -0.21 V on the word-line edge itself.
- **Bias equivalent of the column bench above the limit.** The column bench found 28.1 to 35.4 mV at
  tt for dV = 14.3 mV, where a single cell with ideal sources gave a bias gain of 1.17. The cause was
  the release edge above, and the reorder brought the figure to 17.4 to 18.1 mV. The column bench now
  takes its control edges from the sequencer's phase lengths (`morkey/sequence.py` reads them from
  the RTL, and `tests/test_sequence.py` checks them against the RTL's own edges in Icarus), and it
  loads each bus and word line as the whole array does, with one lumped column of scaled pass and
  access devices for the columns that it does not hold and one decoder for each bias generator.
- **Flips in row 0 at fs_cold.** After the reorder, with the decoder's fast word-line edge, the two
  dies flipped 3 and 1 cells at fs_cold (puf bench, schematic array), all four in row 0. A rerun of
  that deck with the word lines saved showed row 0's nodes stepping to -0.35 V at the close edge,
  against -0.26 V in row 1, and the fast edge left a stored difference of 4.6 to 5.5 mV that followed
  the access devices' mismatch (the flipped cells had access pair differences of up to 55 mV). The
  decoder's slow, current-limited close edge removed them: 0 flips on both dies at fs_cold, with the
  nodes at +0.09 V at the end of Close in the column bench.
- **Energy 2 % over the limit.** One unbiased power-up and 16 reads took 130.5 pJ at tt (0.51 pJ/bit):
  3.4 pJ in Reset, 27.7 pJ in Bias (the two buffers draw about 280 uA), 1.5 pJ in Release, 19.3 pJ in
  the Ramp and 78.7 pJ in the 16 reads. A read discharges one bitline of each pair nearly to 0 V in the
  10 ns ACCESS clock, and the switch's ramp reference keeps drawing about 12 uA while PWR_EN is high.
  The row stands in `signoff/pending` until one of these is cut.
- **Flips at fs_cold and at the hot corners.** In the first clean-clone CI run the two dies flipped
  26 and 21 selected cells at fs_cold, 0 and 4 at ff_hot, 1 and 6 at sf_hot and 0 and 1 at ss_cold.
  The column bench gave a bias equivalent of only 0.4 to 3.6 mV at ff_hot and sf_hot, because VDD on
  the precharged bitlines leaked through the closed access devices into the nodes during the ramp,
  and the access devices' mismatch entered the decision with a weight that changed sign with
  temperature. The reordered sequence and the slow close edge are the fix. The puf bench prints each
  flipped cell with its three pair differences, and the column bench prints the pull-up and access
  weights at each corner.
- **Half of the timepoints came from the clock.** The pulse source of the bench clock sets a
  breakpoint at each of its four corners a period, and each breakpoint cuts the step. A clock of
  `vdd/2 (1 + tanh(10 sin(wt)))` crosses mid-rail at the same times with 0.35 ns edges and has no
  corners, and it gave the same 256 reads with 2337 timepoints instead of 4269 (`doc/cpu_budget.md`).

- **Stored difference set by the layout.** On the extracted array the bias start-up bench found the
  cells at the four corners of the array storing 1.2 to 1.6 mV more or less difference than the
  buses held (tt), with the sign set by the column's parity, where the schematic array gave
  0.05 mV. The drawn cell's q and qb cross the axis on different layers, and odd columns are
  mirrored, so the word-line edge at close couples into the two nodes unequally and the error
  alternates from column to column. The bias start-up row (1 mV) is the bitline bias error at
  word-line close and is held to the bitline levels, as it was when it was first met. The cells'
  stored difference is printed apart as `stored_error_mv`, and the layout fix stands in
  `signoff/pending` (`array_node_symmetry`).
- **Extracted array slower to simulate.** The extracted array carries 5993 coupling capacitors. The
  same power-up took 187 s of CPU on the extracted array against 156 s on the schematic, for about
  the same iterations (13298 and 13700), so an iteration costs about 20 % more.
- **Energy met only with no wiring between the blocks.** The macro netlist connected its blocks
  with no wire load and the column carried none on its bitlines, so the puf bench counted no
  wiring outside the extracted array, and die 2 stood 0.0008 pJ/bit under the limit. Each femtofarad
  on each bitline costs about 0.0036 pJ/bit, because in every read one bitline of each pair
  discharges to 0 V within about 1.5 ns of the word line opening at tt and the precharge restores
  it. `spice/morkey_macro.spice` now carries an estimated wire load on every net between the
  blocks and `spice/morkey_column.spice` its own bitline wiring (2.3 fF a bitline), each with its
  basis. With them, `signoff sim signoff/morkey.toml puf --corner tt` gave:

| Bias generator | Die 1 (pJ/bit) | Die 2 (pJ/bit) | Reads, die 2 (pJ) |
|---|---|---|---|
| cc18c56, no wire loads (CI run of cc18c56) | 0.4823 | 0.4992 | 52.91 |
| cc18c56, wire loads | 0.4911 | 0.5083 (not met) | 54.89 |
| half of B's tail off in the key read, no wire loads | 0.4601 | 0.4749 | 51.89 |
| half of B's tail off in the key read, wire loads | 0.4697 | 0.4853 | 54.41 |

  The wire loads add about 0.009 pJ/bit, 2.5 pJ of it in the reads. The phase-margin fix (Bias
  generator, Loop gain by double injection) takes 30 uA out of the key read's Bias, Close and Float
  phases, 3.6 pJ on die 2, which more than pays for them, so the row is met on both dies with
  0.0147 pJ/bit to spare on die 2. e, ones, flips and pattern errors are the same with and without
  the wire loads on both dies (0.7500 and 0.8008, 48.96 and 47.80 %, 0 and 0), and one column's
  ramp stands 10.93 % from the whole array's at tt against 10.92 % before.
  Two further dies with the wire loads (`signoff sim signoff/morkey.toml puf --corner tt --seed 5
  --samples 2`) gave 0.4655 and 0.4696 pJ/bit, e of 0.7227 and 0.7539, ones of 48.11 and 46.63 %,
  and no flips or pattern errors.
  The clean-clone CI run of db07c68 gave the same energy, 0.3421 to 0.6979 pJ/bit over the
  corners. The model's matched decks carry the column's wiring too, and there the noise of one
  power-up is 1.109 to 1.809 mV (1.110 to 1.753 in cc18c56), the smallest margin 6.91 noise sigmas
  at ff_hot (6.36) and each die's window 14.09 to 14.30 mV (13.17 to 13.57). The bias generator's
  dies are not those of cc18c56, so these changes are not the wiring's alone, and they were not
  taken apart.
- **Read swing not limited.** The reads are the largest part (54.4 pJ on die 2), and most of it is
  the full swing of one bitline a column and the sense amplifier's own nodes. A word-line pulse short
  enough to stop a bitline at a few hundred millivolts at tt would be a fraction of a nanosecond,
  and would need a replica column to track the cell current at ss_cold, where the sense amplifier
  needs 150 mV. That was not built.

## Two further dies

`signoff sim signoff/morkey.toml puf --corner tt --samples 2 --seed 7` and the same at fs_cold
(extracted array, outside CI, information only) drew the dies of samples 70001 and 70002.

| Figure | tt | fs_cold |
|---|---|---|
| Efficiency e (enrollment at tt) | 0.7031, 0.6914 | the same |
| Ones among selected | 46.11, 42.37 % | the same |
| Flips | 0, 0 | 0, 0 |
| Pattern errors | 0, 0 | 0, 0 |
| Energy, power-up and 16 reads | 0.4449, 0.4402 pJ/bit | 0.563, 0.5585 pJ/bit |
| Cell offset sigma | 43.66, 43.37 mV | the same |

## Crossings

Each block's shortest bench ran once at the four crossings of the specification's ranges that the
CI corners leave out (`make crossings`, `crossings/morkey_crossings.toml`, one `signoff sim` a bench
and corner, extracted array with the other blocks as schematics). The crossings are ss at -40 C and
1.62 V with low resistors and capacitors (ss_cold_low_rc), ff at 105 C and 1.62 V with high ones
(ff_hot_low_vdd_high_rc), sf at -40 C and 1.98 V (sf_cold_high_vdd) and fs at 105 C and 1.62 V
(fs_hot_low_vdd).

| Figure | ss_cold_low_rc | ff_hot_low_vdd_high_rc | sf_cold_high_vdd | fs_hot_low_vdd |
|---|---|---|---|---|
| Bias equivalent (mV) | 17.88 | 14.62 to 15.12 | 21.62 to 21.88 | 12.88 |
| Pull-up, access weight | 0.35, -0.075 | 0.075, 0.075 | 0.40, -0.075 | 0.025, -0.087 |
| Lowest node through Close, column bench (V) | 0.066 | 0.052 | 0.104 | 0.056 |
| Lowest node through Close, whole array (V) | 0.046 | 0.034 | 0.083 | 0.036 |
| Common-mode difference at the end of Close (mV) | 3.36 | 3.35 | 1.14 | 2.66 |
| Bitline bias error at word-line close (mV) | 0.072 | 1.046 (not met) | 0.154 | 0.135 |
| Buffer phase margin (deg) | 66.0 | 85.9 | 71.0 | 83.6 |
| Header-off current (nA) | 0.154 | 0.628 | 0.283 | 0.370 |
| Rail 10 to 90 %, PWR_EN to 95 % (ns) | 67.3, 106.4 | 104.2, 155.0 | 67.6, 103.0 | 86.5, 129.1 |
| One column against the whole array (%) | 5.0 | 4.3 | 3.4 | 4.8 |

- **Bias start-up error at the ff_hot_low_vdd_high_rc crossing.** The table above is from the
  array without node capacitors. Both buses stood 1.0 mV above their settled levels at word-line
  close there, and with the capacitors between the nodes pass BL gave 1.47 mV. The buffers' loop
  was too slow at 1.62 V and 105 C. With the Miller capacitors cut to 0.81 pF (Bias generator) the
  same bench gives 0.57 mV, and buffer_loop at ss_cold_low_rc gives 62.7 deg with B on both buses
  (`signoff sim crossings/morkey_crossings.toml bias_startup --corner ff_hot_low_vdd_high_rc` and
  `buffer_loop --corner ss_cold_low_rc`, extracted array). The other crossings were not rerun after
  that change.
- **Writes with the capacitors between the nodes.** A write must now also charge 6.7 fF between q
  and qb. The puf bench at fs_hot_low_vdd (`signoff sim crossings/morkey_crossings.toml puf --corner
  fs_hot_low_vdd`, extracted array, with the buffers before their Miller capacitors were cut) gave
  0 pattern errors and 0 flips on both dies, and CI's pattern row covers fs_cold.
- The first bias_equivalent run at sf_cold_high_vdd gave no figure, because its ngspice was stopped
  by the machine running out of memory while a CI run held eight whole-macro decks of 2.2 GB each.
  The rerun alone gave the figure in the table.

## Array layout

The array is drawn by `tools/draw_array.py` (`make layout` writes `build/gds/morkey_array.gds`),
which takes W and L of every device from `spice/morkey_bitcell.spice` and
`spice/morkey_bitline_pass.spice`, so a resize changes only those files. `doc/layout.png`
(`make doc/layout.png`) shows two columns and two rows at the lower left, with the pass row and
the pins.

The cell is 5.03 um wide and 3.6 um tall (18.1 um2) and is mirror-symmetric about its vertical axis
except where q and qb cross it. Each half holds, from the cell edge inwards, the nfet stack under
its bitline (access device above the pull-down, one contact row between them) and then the long
pull-up in the n-well, which is shared by both halves at the centre. Above the devices each half
carries the MIM plate of its own node, whose top plate is strapped to the other node. Odd rows are mirrored, so two facing rows share their supply
rails at one edge and put their bitline contacts back to back at the other. Odd columns are
mirrored too, for the reason given below.

| Layer | Contents |
|---|---|
| poly | word line across the cell (the access gates), 0.15 um tall between them, one gate line for each inverter with a contact tab beside the axis |
| li | node row from the access and pull-down drain to the pull-up drain, the drop of each node towards the crossing, the drop from each pull-down source to its p-tap, the VDDA strap over the pull-up sources and the n-tap |
| met1 | VSS rail (over the p-taps, dipping towards the VDDA rail between the pull-ups) and VDDA rail (over the pull-up sources), bitline contact pads, the metal 1 half of the crossing, and qb's finger from it to 0.1 um over the word line |
| met2 | BL and BLB near the two cell edges, over the nfet stacks, and a stub from each node row up to its plate |
| met3, capm | one bottom plate a node (the node itself) over its half of the cell, with a 1.0 x 1.3 um capm on it and room below and above the capm for a strap landing |
| met4 | each top plate with its strap to a via3 on the other node's plate, q's top plate below the capms and qb's above them |
| n-tap, p-tap | one n-tap on the axis at the rail edge, shared with the facing row, and one p-tap below each nfet stack |

No wire can cross the axis and stay mirror-symmetric, because it meets its own mirror image there.
Each node therefore crosses twice, once on li and once on metal 1, so both nodes use the same layers.
q runs on li along its node row across the axis to the right gate tab and comes back on metal 1
along a lower track, and qb does the same with the layers exchanged, so the two tracks are stacks
of li under metal 1 with the owners swapped. The gate tabs sit between the tracks, and both nodes
come down from their node rows on li at the same distance from the axis. The word line is drawn
0.4 um further from the node row than before, so the upper track lies 0.54 um from it. Because odd
columns are mirrored, what difference is left alternates from column to column.

Each plate's capm stays 0.75 um from the cell edges and from the axis, which meets Magic's 1.34 um
from the metal 3 of another plate and the deck's 1.2 um between bottom plates (capm grown by
0.14 um). The node reaches its bottom plate through an mcon and a via on its node row, a metal 2
stub and a via2 0.2 um above the capm. Each top plate carries eight via3 to its own metal 4.

The top plates are tied across the axis, q's top plate to qb and qb's to q. A metal 4 strap that
crosses the axis meets its mirror image, so the two straps cross at two heights. q's top plate
runs down past the lower edge of its capm and along a strap under the capms to a via3 on qb's metal 3
plate. qb's top plate runs up past the upper edge of its capm and along a strap over the capms to a
via3 on q's plate. Both bottom plates are drawn as a mirror pair and reach 0.8 um below and 0.8 um
above their capms, so each node has the same metal 3, one landing and one strap of its own metal 4
overhead. The capms were raised by 0.4 um (bottom edge 1.15 um from the cell's VDDA edge) to make
room for the lower landing, and they sit midway between the heights where Magic's 1.34 um to the
plates of the facing rows is just met below and above. The cell keeps its 5.03 x 3.6 um.

The asymmetry left is in what the two straps pass over. The strap on qb (under the capms) runs
over the VDDA rail and the pull-up sources, and the strap on q (over the capms) runs over the word
line. Both cross BL and BLB on metal 2. Because odd columns are
mirrored, the sign of what is left alternates from column to column.

The 16 pass pairs sit in a row below row 0. Each device lies under its bitline and its partner is its
mirror image about the column axis. PASS is a poly line across the row. BIAS_BL and BIAS_BLB are
metal 1 buses below it, and each source reaches its bus by a metal 2 stub, so only the bus side of
the pair differs. Word lines and PASS leave on poly to metal 1 pins on the left, the VSS rails go to
a metal 2 strap on the left and the VDDA rails to one on the right. A dummy metal 2 line beyond each
outer column, tied to the nearer strap, gives BL0 and BLB15 the neighbour that every other bitline
has.

### Extracted figures

From `signoff run signoff/morkey_array.toml` (extracted, C only) on the drawing with the 1.0 x 1.3 um
plates between q and qb and their straps crossing at two heights:

| Quantity | Extracted, plates between the nodes |
|---|---|
| Cell node capacitance, node_capacitance bench (smaller node) | 14.04 fF at tt, 16.65 fF at ss_cold, 12.05 fF at ff_hot |
| q against qb of cell 7_7, node_capacitance bench at tt | 14.040 and 14.069 fF (0.20 % apart) |
| Stored difference against the buses at the end of Close, even and odd columns, tt (bias_startup) | 0.530 and 0.338 mV |
| Array area (`morkey_array.area_um2`) | 5008 um2 (83.5 x 60.0 um) |

The node_capacitance bench holds the other node while it drives one, so the 6.7 fF between the
nodes counts in full. The even columns' 0.530 mV is above the 0.5 mV that we aim for. Its cause
has not been traced, and the straps' surroundings (see above) are the first suspect. The bitline, word-line, bus and PASS wiring
figures below were not measured again on this drawing.

The figures of the drawing with the plates on VDDA and the metal 4 sheet were:

| Quantity | Extracted | Before the plates |
|---|---|---|
| Cell node capacitance, node_capacitance bench (smaller node) | 9.65 fF at tt, 11.31 fF at ss_cold, 8.46 fF at ff_hot | 4.70, 5.31, 4.40 fF |
| q against qb of cell 7_7, node_capacitance bench at tt | 9.654 and 9.693 fF (0.40 % apart) | 4.704 and 4.676 fF |
| Word line of the own row to q and to qb, cell 7_7 | 72.2 and 74.4 aF | 97.4 and 107.4 aF |
| Own bitline to q, complement to qb, cell 7_7 | 177.8 and 178.7 aF | 35.3 and 32.8 aF |
| Stored difference against the buses at the end of Close, larger of even and odd columns (bias_startup, final drawing) | 0.190 (tt), 0.115 (ss_cold), 0.263 (ff_hot), 0.112 (sf_hot), 0.180 mV (fs_cold) | 1.2 to 1.6 mV either way at tt |
| Bitline wiring | 12.4 fF, 12.1 fF for BL0 and 12.2 fF for BLB15 | 8.3 fF |
| Word-line wiring | 15.0 fF | 13.9 fF |
| VDDA wiring, besides the 1.71 pF of the plates | 906 fF, of which 400 fF to VSS | 467 fF |
| BIAS_BL, BIAS_BLB wiring | 19.9, 20.6 fF, of which 12.4 fF between the two buses | 18.3, 19.1 fF |
| PASS wiring | 8.5 fF | 7.3 fF |
| Array area (`morkey_array.area_um2`) | 5014 um2 (83.6 x 60.0 um) | 4062 um2 |

The plates add 3.3 fF of MIM and about 1.6 fF of wiring to each node, most of it the metal 3 plate
over the bitline, the supplies and the other node. The bitline gains about 4 fF from the plates
above it. The stored-difference figures are the bias_startup bench's `stored_even_mv` and
`stored_odd_mv` (`signoff sim signoff/morkey.toml bias_startup --corner tt`): each corner cell's
stored difference against the settled bus difference, in the unbiased pass and as the mean of the
two enrollment passes, where the bias generator's own error, which scales with dV and changes sign
between the passes, drops out. The whole array run took 30 s of user CPU and 17 s on the clock.

### Device names after extraction

The extracted netlist is flat. Its nets keep the schematic's names (`xcell_7_7_q`, `BL7`, `WL7`),
but its devices are numbered (`X0` to `X2079` with the plates), and the numbers follow Magic's
extraction order, not the schematic. Each transistor maps back to exactly one schematic device by
its nets, which was checked for all 1568 transistors of the layout before the plates:

| Extracted device | Schematic device |
|---|---|
| nfet, gate `xcell_R_C_qb`, source and drain `xcell_R_C_q` and VSS | `xcell_R_C.xpd_q` (and the same with q and qb exchanged for `xpd_qb`) |
| pfet, gate `xcell_R_C_qb`, source and drain `xcell_R_C_q` and VDDA | `xcell_R_C.xpu_q` |
| nfet, gate `WLR`, source and drain `BLC` and `xcell_R_C_q` | `xcell_R_C.xax_q` (`BLBC` and `_qb` for `xax_qb`) |
| nfet, gate PASS, source and drain `BLC` and BIAS_BL | `xpass_C.xpass_bl` (`BLBC` and BIAS_BLB for `xpass_blb`) |

Source and drain are in either order. With the 0.5/0.25 um pull-downs of the first drawing,
`X5 xcell_0_0_q xcell_0_0_qb VSS VSS` was `xcell_0_0.xpd_q`. After the pull-downs went to
0.5/0.2 um the same device is `X1098`, so the numbers change with the layout. The puf bench
therefore builds the map from the netlist of its own run (`morkey/kit.py`), refuses an array in
which a device is missing or doubled, and reads the drawn mismatch of each device as
`@m.xmacro.xarray.xN.msky130_fd_pr__nfet_01v8[delvto]`. The 512 node plates extract as
`XN VSS xcell_R_C_q sky130_fd_pr__cap_mim_m3_1 l=1.3 w=1`, top plate first, and the map passes
over them (`tests/test_kit.py`).

### Failures met

- **Stored difference of the even columns above 0.5 mV with the plates between the nodes.** The
  bias_startup bench at tt on the extracted array gave -0.530 mV in even columns and +0.338 mV in
  odd ones, about -0.10 mV common to both and ±0.43 mV by parity. In the extracted netlist q of
  every even cell had 104 aF to its word line and qb 93 aF, and the other way round in odd
  columns. With those capacitors set equal in a copy of the same deck, the figures fell to -0.12
  and +0.12 mV, so the word line's fall at close was the cause. A single cell extracted alone, plain
  and mirrored, gave q 100 aF and qb 91 aF in both orientations: q's metal 4 strap crosses the cell
  over the word line, and q's li crossing at the node row lies nearer to it than qb's metal 1
  crossing. Odd columns are mirrored with q and qb exchanged, so the sign alternates. We narrowed
  the word line to 0.15 um between the access gates, at its lower edge, away from the strap
  (single cell: q 69 aF, qb 64 aF), and let qb's metal 1 crossing rise to 0.1 um over the word
  line's lower edge (q 69 aF, qb 71 aF; the neighbours add about 2 aF to q in the array). The
  extracted array then gives 75.7 and 74.4 aF in even cells and 74.5 and 73.0 aF in odd ones, and
  -0.20 and +0.01 mV of stored difference (`signoff sim signoff/morkey.toml bias_startup --corner
  tt`, DRC 0 and LVS matching in `signoff run signoff/morkey_array.toml`).
- **Magic licon.8a at the gate tabs.** The tab under each cross-coupling contact overlapped the
  licon by 0.05 um at its lower edge and at the axis side, and the rule wants 0.08 um on both sides
  in one direction. The tab now extends 0.08 um below the licon.
- **Magic licon.9 + psdm.5a.** The tab licon sat 0.23 um from the pull-up diffusion against
  0.235 um. It moved to 0.25 um, which still leaves 0.26 um of poly space across the axis.
- **Magic poly.7 on the pull-down.** The pull-down is 0.5 um wide and the access device 0.42 um,
  and the width step sat 0.225 um above the pull-down gate, so its extra 0.08 um of drain overhung
  the gate by less than 0.25 um. The step now sits 0.25 um above the gate.
- **LVS could not read the schematic.** `spice/morkey_array.spice` calls morkey_bitcell and
  morkey_bitline_pass but holds neither, and the array's own configuration lists only the array.
  Its schematic is the list of the three files.
- **LVS refused ideal elements.** The generated array still had the `cwire_*` wire loads.
  `tools/gen_array.py` no longer writes them, and the layout's extracted wiring takes their place.
- **Node capacitance row refused.** The deck holds the rail at 0 V and never uses the corner's
  supply. The row now gives that as its reason.
- **q and qb wiring unequal by 0.07 fF.** With metal 1 only on the left tab, the wiring of cell 7_7
  was 0.98 fF on q and 1.06 fF on qb, most of the difference to VSS, and every cell had the same
  sign. The right tab got an mcon and a metal 1 stub too, which left 0.027 fF, and mirroring the odd
  columns makes its sign alternate.
- **Plate rules.** Two plates side by side need 1.48 um between capm edges (bottom plates 1.2 um
  apart once grown by 0.14 um), and a plate is at least 1.0 um wide, so the cell grew from 4.55 to
  5.03 um by widening the zone between the pull-ups. The word line moved up 0.4 um, which made room
  for a 1.3 um plate height and took the upper crossing track away from the word line.
- **Magic capm.8 at the plate via.** With the via2 cut 0.12 um above the capm, Magic flagged every
  plate, because it measures from its own via2 tile, which is larger than the cut. The cut now sits
  0.2 um from the capm. The metal 1 pad under the node's via (0.29 x 0.23 um) failed met1.6 and via.4a
  and is now 0.32 um square.
- **q and qb crossing on different layers.** q crossed the axis on li and qb on metal 1, next to the
  word line, and cell 7_7 saw 97.4 aF from its word line on q against 107.4 aF on qb. The stored
  difference of the extracted array stood 1.2 to 1.6 mV off the bus difference, one way on even
  columns and the other on odd ones (bias_startup at tt). The double crossing with the word line
  moved away gives 72.2 and 74.4 aF and at most 0.26 mV over the five corners.
- **Node capacitance unequal by 0.79 %.** With the double crossing, the metal 1 half of q's lower
  track ran 0.14 um from the VSS rail, and cell 7_7 had 9.642 fF on q against 9.718 fF on qb at tt,
  with q's side holding 101 aF more to VSS and 31 aF less to VDDA. The rail now dips towards the VDDA
  rail between the pull-ups, which leaves 0.40 % (61 aF more to VSS and 28 aF less to VDDA on the
  side that crosses on li at the node row, with the plates on VDDA). Extending that node's li drop
  below the lower track added to VSS and VDDA alike, and a VSS finger of metal 1 over the other
  node's drop coupled more to the tab beside it, so neither was kept. By the sensitivities of the
  single-cell deck in Bitcell (59 mV/fF to VSS, -24 mV/fF to VDDA), what is left is worth about
  4 mV of flip point, with opposite signs in even and odd columns. The model does not see it, and
  it is open. The cell before the plates had 24 aF more to VSS and 15 aF less to VDDA on one node,
  whose effect on its decision we did not measure.
- **Outer bitlines lighter.** BL0 and BLB15 had 7.5 fF of wiring against 8.3 fF for the others,
  because they had no neighbouring bitline, so the two lines of the outer columns differed. The
  dummy lines bring them to 8.2 fF.

## CPU of the benches

- **Sign-off over its CPU budget.** With the model, the flow and the logic benches added, the
  clean-clone `.ci/run` of 42c707d took 243.6 CPU-min against 240. The column bench's bisection now
  starts from a linear estimate: one transient with every lane near its flip point, read when a
  probe lane's split reaches 0.1 V, gives each flip point, and the bisection runs over 1.5 mV each
  side of it in four steps, seven transients in place of eleven. At tt it gave 16.86 to 16.98 mV
  against 16.88 mV from the whole-range bisection, and at the ff crossing of 105 C and 1.62 V
  14.68 to 15.05 mV against 14.62 to 15.12 mV (three steps, `signoff sim`). Where the bracket misses
  a flip point, the bench searches the whole range again.
- **Flow threads.** The flow took 33 CPU-min on eight router threads and 10 on two, with nearly the
  same wall time, so the flow bench runs on two.

- **A checkout path with capitals.** ngspice folds the text of a `.model` card to lower case, so
  d_cosim was handed a lower-case copy of the vvp path. A clean-clone `.ci/run` of ff8abe9 from
  a folder named with capitals then ran every puf deck with no sequencer ("Unable to open input
  file", no DONE), and the ff_hot decks crawled for an hour. The puf decks now copy the vvp file
  into their own run folder and name it there, and the netlist refuses a path with capitals
  without a folder.

## Model

The model (`model/morkey_model.sv`, run by the `model` bench of `morkey/model.py`) takes each cell's
pair differences from the die's drawn delvto and its block parameters from schematic runs at
typical and at the corner. One column bench of matched cells holds a lane for each parameter, each
lane's forced cell a few millivolts from its own flip point. Every lane is read when the split of a
probe lane (1 mV of forced pull-down offset) first reaches 0.1 V in the ramp, where the splits are
still linear in the offsets. The bias gain is the column's bias equivalent over its bus difference
at the end of Bias, and each die's window is that gain times the die's own bus difference from an
operating point of the whole macro.

- **Linear reading against the bisection.** With probes of 4 mV and 20 mV on the pull-up and access
  gates, the lanes saturated before the ratios settled, and the bias came out 1.3 mV high with a
  pull-up weight that fell with the reading level. With 1 mV probes, 5 mV pair forces and the bias
  lanes started at the expected flip point, the column gave 17.1 and 17.2 mV of bias, a pull-up
  weight of 0.212 and an access weight of -0.084 at tt, against 16.88 mV, 0.212 and -0.075 from the
  bisection of `bias_equivalent`. At ss_cold it gave 17.9 and 17.8 mV, 0.327 and -0.090 against
  17.38 to 17.62 mV, 0.338 and -0.087 (schematic column, `signoff sim` at each corner).
- **Enrollment with a floating code.** The first transistor enrollment tied the code pins to a node
  named vdd that no source drove, so the bias generator saw code 0 and e came out 0.92 and 1.00.
  The deck now drives that node.
- **A start time that set a 20 ps step.** `tran` with a start time takes its largest step from the
  saved span, so the enrollment ran at 20 ps steps for over four minutes. The deck now saves every
  point of both passes, which are short.
- **A column deck stopped on its last step.** In the clean-clone CI run of 029fe92 the second
  transient of the matched column at ff_hot ended at 249.1648573617 ns, the last decision plus
  20 ns, and ngspice stopped there with "Timestep too small" (a step of 1.25e-21 s) on both dies,
  so power_up_errors and power_up_noise gave no value at ff_hot. The same deck ended at 250 ns ran
  through. The column decks now end on a whole nanosecond, rounded up.
- **Noise.** ngspice has no periodic noise analysis, so the noise is an estimate from two .noise
  runs of one matched cell. The node noise with the word lines open and the rail at 0 V, integrated
  over every frequency, is what the word lines sample: 1.40 mV on the node difference at tt, 1.67 mV
  in nfet terms through the node gain of 1.19. The noise at the decision point is taken with the
  rail held at its level at the decision (1.11 V at tt, 1.15 V at ss_cold), referred to the forced
  pull-down gate and integrated from 1 Hz to the bandwidth of an integration over the time from the
  start of the ramp to the decision, 1/(2T) (6.1 MHz at tt, 3.8 MHz at ss_cold). It is 2.76 mV at
  tt and 4.28 mV at ss_cold. The input-referred density at ss_cold is flat at 4.8 uV/rtHz from
  1 kHz to 100 kHz, so flicker noise adds little and the lower limit hardly matters. One power-up
  thus has 3.2 mV of noise at tt and 4.5 mV at ss_cold, 7 to 10 % of the cell offset sigma.
- **Power-up errors.** The plan budgeted 1.5 mV of noise, the sampled part alone. With the decision
  noise the selected cells nearest the window stand 4.5 to 5.4 noise sigmas from their flip point at
  tt and 3.2 to 3.9 at ss_cold, so the model counts 0 and 6 errors in 10^6 power-ups at tt and 207
  and 3702 at ss_cold on the two dies at the default code (model bench and `make sweeps`, block
  parameters from schematic runs, die from the extracted array). The code sweep at ss_cold reaches
  no error at code 13 on die 1 and code 12 on die 2, where e is 0.54 and 0.58, and the window that
  takes also raises the bias equivalent at the other corners towards and past 30 mV. The row stands
  in `signoff/pending` with these three settings of the window as its attempts.
- **Model against transistors.** The model's e is 0.6953 and 0.7344 against 0.7188 and 0.7500 from
  the transistor enrollment of the same dies, an error of 0.023 and 0.016, and the two disagree on
  12 cells of each die (model bench at tt).

- **One bias gain for every die.** The bias lanes used to start at 1.35 times the die's own bus
  difference, and a lane several millivolts from its flip point has already compressed when the
  probes reach the decision level. One linear reading thus followed the start. Over dies of 10.6 to
  18.0 mV of bus difference at code 8 the gain went from 1.183 to 1.417, and on the last of them the
  model put e at 0.52 against 0.637 from the transistors. The column is now read with every lane on
  its flip point. The first transient starts the bias lanes of the typical column at 17 mV on every
  die, and the corner column where the typical one was read. Each later transient moves every lane
  onto the flip point of the reading before, with the probe pair 1 mV either side of the plain
  cell's, and the column is read once every lane lies within 0.25 mV of where it was put. A column
  that has not settled in six transients stops the bench. Near its flip point a bias lane's split
  grows faster than the probes', by about 30 % at tt and 57 % at fs_cold, so a plain step
  overshoots, and at fs_cold the bias lane swung about its flip point for five transients. A lane
  that two readings in a row place within 1.5 mV of its flip point is therefore moved along the
  line through the two. A lane 0.25 mV off moves the reading by at most 0.06 mV at tt and 0.09 mV
  at fs_cold. The transients after the first stop 20 ns after the last decision, which the moves
  left within 0.01 ns in every run.

At tt the typical column settles in two transients on every die, and each lane lies this far from
its flip point at the reading (model bench at tt, `signoff sim`, schematic column):

| Lane | plus, minus | pullup | access | bl | blb |
|---|---|---|---|---|---|
| Distance at the reading | -0.001 mV | 0.029 mV | 0.021 mV | -0.024 mV | 0.010 mV |

The two transients take 1023 and 627 timepoints and 3294 and 2081 iterations, against 1023 and
3288 for the single transient of the earlier reading, so the typical column costs about 1.6 times
as much. Run alone on this host, the first took 30 to 36 s of transient CPU and the second 17 to
22 s, against 27 to 35 s for the earlier deck. At ss_cold the corner column, started
where the typical one was read, settled in three transients on both dies (model bench at
ss_cold); the other corners were not counted by transient.

`tests/test_column_bench.py` reads the column with the corner lanes at code 8 from 7 mV above its
flip point and at code 4 from 1.7 mV below, and bisects the bl lane in the same deck with the
scripts of `bias_equivalent`, to 0.19 mV (schematic blocks at tt):

| Code | Bus difference | Column bias and gain | Transients | Bisection bias and gain |
|---|---|---|---|---|
| 8 | 14.255 mV | 17.116 mV, 1.2007 | 4 | 17.022 mV, 1.1941 |
| 4 | 7.140 mV | 8.543 mV, 1.1966 | 2 | 8.449 mV, 1.1835 |

The test allows 0.15 mV between the two biases, which is half the last bracket and the 0.06 mV of
the reading, and between the gains of the two codes the sum of both allowances over their bus
differences (0.032). From the start at code 8 a single reading gave 20.16 mV, a gain of 1.414,
which the test catches. A finer bisection of the same lanes, 3 mV in four steps, gave 17.019 and
8.551 mV, gains of 1.1939 and 1.1977. Before the start was made the same for every die, with the
bias lanes started at 1.2 times each die's own bus difference, the six dies below took two to four
transients and gave gains of 1.1956 to 1.2015 (model bench at tt).

The model bench at tt on six dies, the fixed seeds of `signoff sim` and those of `--seed 2` and
`--seed 4`, with the extracted array in the transistor enrollment:

| Seed | Bus difference, code 8 | Bias gain | Model e | Transistor e | Error |
|---|---|---|---|---|---|
| 1 | 14.118 mV | 1.1968 | 0.7070 | 0.7188 | 0.0118 |
| 2 | 12.083 mV | 1.1968 | 0.7344 | 0.7500 | 0.0156 |
| 20001 | 11.260 mV | 1.1968 | 0.7266 | 0.7539 | 0.0273 |
| 20002 | 9.359 mV | 1.1968 | 0.7734 | 0.8086 | 0.0352 |
| 40001 | 17.455 mV | 1.1968 | 0.6562 | 0.7148 | 0.0586 |
| 40002 | 14.769 mV | 1.1968 | 0.7266 | 0.7383 | 0.0117 |

The model's e lies below the transistors' on all six dies. With both windows of the model scaled by
one factor and the model rerun on the same inputs, e meets the transistors' at a factor of about
0.97 on the die of seed 40002, 0.95 on that of seed 1 and below 0.85 on those of seeds 20001 and
40001, so no single gain closes the difference. The die of seed 40001 stands at 0.0586 against the
limit of 0.06.

- **Regeneration noise along the power-up.** The static estimate held the balanced cell at the
  rail of the decision, a state that the cell never passes through: at ss_cold its nodes sit at
  0.43 V and draw 57 pA a side, while the ramp charges them at about 0.1 uA. The model bench now
  takes the regeneration noise from seeded transients (`morkey/regeneration.py`). 128 matched cells
  in eight columns, each with its own forced pull-down offset on a ladder of 4 mV either side
  (two prior sigmas of 2 mV) of the flip point of the column bench, power up from the real switch,
  decoder and bias generator of the unbiased pass, so the rail and the word-line edge are the
  macro's. Neighbouring ladder steps sit in different columns. Each pull-down and pull-up
  has a current source across its channel whose density is the kit's own `.noise` channel density
  at that device's gate and drain voltages, from a table deck on a grid past the highest corner
  supply, fitted as ln S = A(g) + B(g) d + C(d) and held in piecewise-linear functions. Its value
  is a seeded Gaussian held for 2 ns, of variance S / (2 ts). The split of every cell at the end of
  its deck is its read, and a probit fit of P(one) against the forced offset gives sigma with its
  90 % profile-likelihood interval. Three decks of 128 cells give 384 reads a corner.
- **Hold time of the sources.** A probe cell 1 mV from its flip point grows from 1 to 100 mV in
  22 ns at tt and 26 ns at ss_cold, a regeneration time constant of about 5 ns. For an exponential
  weight of time constant tau, values held for ts carry (2 tau / ts) tanh(ts / 2 tau) of the white
  variance: 0.987 at 2 ns, 0.95 at 4 ns. The 4 ns hold saved 26 % of the transient CPU at ss_cold
  (625 against 781 timepoints) but reads sigma 2.5 % low, so the sources hold 2 ns.
- **Sources left out.** The access pair gets no source: its word line is low from before the
  sources start, and its density stays under 1e-33 A^2/Hz, four decades under the pull-downs' at
  the decision. Its sources took a fifth of the transient CPU (29.8 against 37.5 s, one deck at
  ss_cold, the same timepoints).
- **An unresolved cell.** At ss_cold one cell of 384 still stood at 35.7 mV of split 60 ns after the
  decision, short of the tenth of VDD that the first reader asked for, and the bench stopped. A
  split of 20 mV is 14 times the differential kT/C noise of two 4 fF nodes, so the reader now takes
  the sign of every split past 20 mV and stops the bench on any smaller one.
- **What the new estimate leaves out.** The sources are white channel noise, the kit's thermal
  part at each bias, with no induced gate noise and no noise of the gate and junction
  resistances. The flicker part comes from one `.noise` run of the balanced cell at the rail of
  the decision, referred to the forced gate and integrated from 1 Hz to the inverse of the time
  from ramp start to decision, and enters as a random offset per power-up; it is 0.49 mV at tt and
  0.35 mV at ss_cold, above the 0.1 mV under which the model would drop it. The sampled kT/C part
  comes from `.noise` as before, through the node gain. The three parts are added as independent.
  The transient covers one power-up pattern of the matched cell with the unbiased pass; the
  mismatch of a real die moves each cell's bias point by a few millivolts, which the sources do not
  follow. ngspice's timestep control was left as in the other decks, and the known-answer test of
  `tests/test_regeneration.py` holds the realised variance of a source on one device and a
  capacitor within 10 % of the integrated `.noise`.
- **Both estimates.** The row takes the upper end of the interval. At the default code the model
  bench gave (schematic cells, `signoff sim signoff/morkey.toml model --corner ss_cold`, which also
  prints tt as its typical):

| Corner | Sampled | Regeneration, 90 % interval | Flicker | Power-up noise | Static estimate |
|---|---|---|---|---|---|
| tt | 1.66 mV | 2.00 mV, 1.75 to 2.31 | 0.49 mV | 2.89 mV | 3.24 mV |
| ss_cold | 1.55 mV | 1.75 mV, 1.53 to 2.01 | 0.35 mV | 2.56 mV | 4.55 mV |

  Fitted alone, the three decks put the flip point at 0.31, 0.06 and 0.25 mV at tt and 0.35, 0.14
  and 0.03 mV at ss_cold, each with a standard error of about 0.2 mV, and sigma at 1.73, 1.84 and
  2.41 mV and at 1.90, 1.59 and 1.75 mV: the decks agree within their errors, as independent reads
  would. Four decks at tt (512 reads, other seeds) had given 1.86 mV, 1.66 to 2.10.
- **A noisy enrollment.** On silicon both enrollment reads are noisy, so cells just inside the
  window get kept. The model now enrolls each die ten times at tt with its own seeded noise on
  both passes, and reads each enrollment's selected cells at the corner. power_up_errors takes the
  largest count of the ten and the bench prints each enrollment's smallest margin; the noiseless
  enrollment is kept for model_agreement, which compares it with the transistor enrollment.
- **Matched blocks in every run.** The column and noise runs are of matched cells, the same for
  every die. For a while the first run at a corner recorded them in `build/model/blocks/` and the
  other die's run took the record, with tt written by `make typical` before the sign-off. Benches
  share no results, so the record and `make typical` were removed. Every model run now simulates
  its own matched column and noise at tt and at its corner, and prints the folder of each block run.
- **Four further dies.** The model bench ran at tt on the dies of `--seed 2` and `--seed 4`
  (`signoff sim signoff/morkey.toml model --corner tt --samples 2` on the code of 2d1ac84,
  extracted array in the transistor enrollment), beside the two fixed dies:

| Die | Bus difference, code 8 | Bias gain | Model e | Transistor e | model_agreement | Errors, worst of ten | Smallest margin, noisy / noiseless |
|---|---|---|---|---|---|---|---|
| 1 | 14.118 mV | 1.1992 | 0.7031 | 0.7188 | 0.0157 | 1397 | 3.00 / 5.87 sigma |
| 2 | 12.083 mV | 1.1992 | 0.7344 | 0.7500 | 0.0156 | 1288 | 3.03 / 5.09 sigma |
| 20001 | 11.260 mV | 1.1992 | 0.7266 | 0.7539 | 0.0273 | 10113 | 2.60 / 4.80 sigma |
| 20002 | 9.359 mV | 1.1992 | 0.7695 | 0.8086 | 0.0391 | 7798 | 2.47 / 3.94 sigma |
| 40001 | 17.455 mV | 1.1992 | 0.6562 | 0.7148 | 0.0586 | 0 | 5.68 / 7.36 sigma |
| 40002 | 14.769 mV | 1.1992 | 0.7266 | 0.7383 | 0.0117 | 1 | 4.92 / 6.31 sigma |

  model_agreement holds on all six, the die of seed 40001 by 0.0014. The errors follow the window:
  the dies with the smallest bus difference keep the most cells near its edges, and ten noisy
  enrollments keep some of them about 2.5 to 3 sigmas from their flip points.
- **Errors and margins at each corner.** On the two fixed dies at the default code (clean-clone
  `.ci/run` of db32ad5, model bench; dies 1 and 2 in that order):

| Corner | Power-up noise, static estimate | Errors in 10^6, worst of ten noisy enrollments | Smallest margin, noisy | Errors and smallest margin, noiseless |
|---|---|---|---|---|
| tt | 2.89 mV, 3.24 mV | 1397, 1288 | 3.00, 3.03 sigma | 0, 0; 5.87, 5.09 sigma |
| ss_cold | 2.56 mV, 4.55 mV | 534, 43 | 3.27, 4.03 sigma | 0, 0; 6.83, 5.50 sigma |
| ff_hot | 3.37 mV, 2.08 mV | 6879, 21442 | 2.47, 2.14 sigma | 25, 165; 4.19, 3.64 sigma |
| sf_hot | 3.38 mV, 2.77 mV | 3988, 10829 | 2.65, 2.38 sigma | 7, 108; 4.40, 3.75 sigma |
| fs_cold | 2.58 mV, 3.41 mV | 560, 61 | 3.26, 3.82 sigma | 0, 0; 6.87, 5.64 sigma |

  At the hot corners the regeneration noise (2.41 and 2.40 mV, intervals up to 2.82 and 2.80 mV)
  and the power-up noise lie above the static estimate; at the cold corners they lie below.
- **Errors and margins with the capacitors between the nodes.** The same figures for the drawn cell
  (Bitcell), each from `signoff sim signoff/morkey.toml model --corner NAME` on both fixed dies
  (model, schematic blocks, mismatch of the extracted array; dies 1 and 2 in that order):

| Corner | Sampled, regeneration (upper end), flicker | Power-up noise | Node gain | Pull-up weight | Shift sigma | Errors in 10^6, worst of ten | Smallest margin, noisy |
|---|---|---|---|---|---|---|---|
| tt | 0.692, 1.119, 0.540 mV | 1.423 mV | 1.059 | 0.096 | 0 | 0, 0 | 7.90, 8.23 sigma |
| ss_cold | 0.568, 0.830, 0.471 mV | 1.110 mV | 1.105 | 0.136 | 0.415, 0.438 mV | 0, 0 | 10.10, 10.65 sigma |
| ff_hot | 0.865, 1.408, 0.585 mV | 1.753 mV | 1.055 | 0.089 | 0.100, 0.103 mV | 0, 0 | 6.37, 6.64 sigma |
| sf_hot | 0.805, 1.246, 0.566 mV | 1.588 mV | 1.085 | 0.106 | 0.109, 0.117 mV | 0, 0 | 6.98, 7.67 sigma |
| fs_cold | 0.600, 0.976, 0.563 mV | 1.277 mV | 1.068 | 0.105 | 0.100, 0.104 mV | 0, 0 | 8.79, 9.38 sigma |

  The project row power_up_noise holds the total to 2.4 mV on both dies at every corner. On two
  further dies (`signoff sim signoff/morkey.toml model --corner ff_hot --seed 5 --samples 2`,
  samples 50001 and 50002) the model gave 0 errors with margins of 6.74 and 7.31 noise sigmas,
  model e of 0.754 and 0.731, and windows of 14.28 to 15.22 mV.

