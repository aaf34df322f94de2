# Morkey datasheet

Morkey is a 256-bit SRAM power-up PUF macro on SKY130 that gives each die its own 128-bit key. It
holds a 16 x 16 array of 6T cells whose supply rail is switched by a header pfet. At enrollment
the array powers up twice from 0 V, first with BL a few millivolts above BLB and then the other
way round, and a cell is selected when both reads agree. A selected cell's mismatch beats
the bias in both directions, so it reads its enrolled value on every later unbiased power-up, at
every corner, without error correction. The host keeps the resulting 256-bit mask as helper data.
The macro runs from one supply of 1.62 to 1.98 V and a 100 MHz clock, and its sequencer drives
every power-up, read and write.

## Block diagram

```
 CODE[3:0]              CLK RST_N CMD[1:0] START ADDR[3:0] MASK_IN[15:0] MASK_WE
     |                                      |
 +---v--------------+ BIAS_EN, SEL_BL,  +---v-----------------------------------+
 | morkey_bias      | SEL_BLB, BUS_DIS, | morkey_seq                            |--> BUSY DONE FAIL
 | res_high_po taps,| WR_BL, WR_BLB     | phases, row counter, first-pass       |--> MASK[15:0] RESP[15:0]
 | buffers A and B, |<------------------| data, mask, pattern check             |--> KEY[127:0] KEY_VALID
 | bus select,      |                   +--+--------+------------+--------+---^-+
 | bus drivers      |                      | PASS   |A, WL_EN,   |PWR_EN, |   |
 +--+-----------+---+                      |        |WL_ALL      |RAIL_DIS|   |
    | BIAS_BL   | BIAS_BLB                 |   +----v----+  +----v------+ |   | DOUT[15:0]
 +--v-----------v---+                      |   | decoder |  | switch    | |   |
 | morkey_array     |<---------------------+   | NAND2,  |  | header,   | |   |
 | 256 bitcells,    |       WL[15:0]           | drivers |  | ramp,     | |   |
 | 16 pass pairs    |<-------------------------+---------+  | discharge | |   |
 +--+---------------+                                       +--+--------+ |   |
    |        ^                VDDA                             |          |   |
    |        +-------------------------------------------------+   PRE_N, |   |
    | BL, BLB x 16                                                   SAE  |   |
 +--v---------------------------------------------------------------------v-+ |
 | morkey_column x 16: precharge, equalise, latch-type sense amplifier      |-+
 +--------------------------------------------------------------------------+
```

VDDA is the switched array rail and is not a pin. Every control from the sequencer reaches the
analog blocks through a sky130_fd_sc_hd cell (buf_2, or buf_4, inv_2 and inv_4 on the controls of
wide fan-out), which every whole-macro simulation holds at transistor level.

| Block | Contents |
|---|---|
| morkey_array | 256 bitcells (pull-down 0.5/0.2, pull-up 0.42/1.5, access 0.42/0.5 um) and 16 bitline pass pairs, drawn |
| morkey_decoder | 2-to-4 predecoders, NAND2 and inverter word-line driver per row, and a slow, current-limited edge when WL_ALL closes every row |
| morkey_switch | 60/0.5 um header pfet, gate preset to a replica of VDD - abs(Vtp), current-starved ramp against a 20 x 20 um MIM capacitor, rail discharge nfet |
| morkey_bias | res_high_po string with transmission-gate tap select, two unity-gain two-stage Miller buffers (A at Vcm + dV, B at Vcm), bus select, bus discharge and write drivers |
| morkey_column | precharge and equalise to VDD, latch-type sense amplifier isolated from the bitlines, DOUT latch |
| morkey_seq | SystemVerilog on sky130_fd_sc_hd, registered control outputs |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V supply and ground of every block |
| CLK | input | 100 MHz clock. Controls change on rising edges, the row address on falling edges |
| RST_N | input | Asynchronous reset, active low. Header off, rail discharged, word lines closed, buffers and drivers off |
| CMD[1:0] | input | Command, taken with START: 00 enroll, 01 read key, 10 pattern test, 11 answered with DONE and FAIL |
| START | input | A rising edge sampled by CLK while idle starts the command |
| CODE[3:0] | input | Bias code, straight to the bias generator. Default 8. dV is linear in the code |
| BUSY | output | High from the clock that takes START until the command ends |
| DONE | output | Set when a command ends, cleared by the next START |
| FAIL | output | Rises with DONE for CMD = 11, a key read with no mask or with a mask of fewer than 128 bits, and a pattern test with read-back errors |
| ADDR[3:0] | input | Row shown on MASK and RESP, and row of a mask write |
| MASK[15:0] | output | Mask of row ADDR, one clock after ADDR. A 1 marks a selected cell. Holds its last row while a key read walks the mask |
| RESP[15:0] | output | Read data of row ADDR, one clock after ADDR. The pass-BL read after enrollment, the unbiased read after a key read, the first read after a pattern test. Holds like MASK |
| MASK_IN[15:0], MASK_WE | input | Mask row written at ADDR on a rising CLK edge while BUSY is low. Ignored while BUSY is high |
| KEY[127:0] | output | First 128 selected bits of the last key read, row 0 and column 0 first, in KEY[0]. Cleared by reset and by every START |
| KEY_VALID | output | High from the end of a successful key read until the next START or reset |

The mask is helper data that the host keeps. Reset clears it, and a key read then answers FAIL
until the host writes the mask back through MASK_IN or a new enrollment ends. START is taken
without a synchroniser, so the host must drive START, CMD, ADDR, MASK_IN and MASK_WE from CLK.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 105 | C |
| Clock frequency (only 100 MHz is simulated) | | 100 | | MHz |
| Bias code CODE | 0 | 8 | 15 | |
| Enrollment | | tt, 1.8 V, 27 C | | |

Enrollment is done once, at test, at typical conditions. Key reads and pattern tests may run
anywhere in the range above. Every figure below is at the default code 8 and before trim.

The figures are taken at the five corners of the specification. The kit's sf section is fast nfet
and slow pfet in content, and fs the reverse.

| Corner | Process section | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_cold | ss | 1.62 | -40 | high |
| ff_hot | ff | 1.98 | 105 | low |
| sf_hot | sf | 1.62 | 105 | typical |
| fs_cold | fs | 1.98 | -40 | typical |

## Command sequence

Each command runs one or more power-ups of the array. A power-up has the phases below, counted in
clocks of 10 ns (`rtl/morkey_seq.sv`, whose phase lengths `morkey/sequence.py` reads for the
benches). SEL_BL is high from Bias to the end of Float in the first enrollment pass and SEL_BLB in
the second. Neither is set in a key read or a pattern test.

| Phase | Clocks | Start (ns) | WL_ALL | PASS | BIAS_EN | BUS_DIS | RAIL_DIS | PWR_EN | PRE_N | WL_EN | SAE |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Idle | | | 0 | 1 | 0 | 1 | 1 | 0 | 1 | 0 | 0 |
| Reset | 4 | 0 | 1 | 1 | 0 | 1 | 1 | 0 | 1 | 0 | 0 |
| Bias | 6 | 40 | 1 | 1 | 1 | 0 | 1 | 0 | 1 | 0 | 0 |
| Close | 3 | 100 | 0 | 1 | 1 | 0 | 1 | 0 | 1 | 0 | 0 |
| Float | 1 | 130 | 0 | 0 | 1 | 0 | 1 | 0 | 1 | 0 | 0 |
| Ramp | 30 | 140 | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 |
| Read PRE, row r | 1 | 440 + 30 r | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 |
| Read ACCESS | 1 | 450 + 30 r | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 1 | 0 |
| Read SENSE | 1 | 460 + 30 r | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 1 | 1 |
| Write open, row r (pattern test) | 1 | | 0 | 1 | 0 | 0 | 0 | 1 | 1 | 1 | 0 |
| Write close | 1 | | 0 | 1 | 0 | 0 | 0 | 1 | 1 | 0 | 0 |
| Power down | 2 | after the last read | 0 | 1 | 0 | 1 | 1 | 0 | 1 | 0 | 0 |

- In Reset the rail, the buses and the bitlines go to 0 V with every word line open.
- In Bias the buffers drive the bitlines and, through the open access devices, the cell nodes to
  their levels near 0.13 V while the rail stays at 0 V.
- In Close the word lines fall with a slow edge made in the decoder while PASS and the buffers still
  hold the bitlines, so the access devices' channel charge leaves through the buses.
- In Float PASS turns off and the bitlines float at their bias levels.
- RAIL_DIS falls on the edge where PWR_EN rises. There is no precharge during the Ramp, so the cells
  resolve from their stored difference with the bitlines near 0.13 V. The rail must reach 95 % of
  VDD before the first read (figures below).
- Each read precharges in PRE, opens row r in ACCESS (A and WL_EN) and fires the sense amplifiers
  in SENSE. The sequencer takes DOUT on the edge that ends SENSE. A changes on the falling edge,
  half a clock away from WL_EN.

The pattern test writes through the bias buses. After an unbiased power-up and one read of all
rows, every row is written (WRITE_OPEN and WRITE_CLOSE, one clock each, from row 15 down, with
WR_BL or WR_BLB set and PASS on) and then read back. Rows of odd address parity get all ones and the
others all zeros, and the complement is written and read the same way.

| CMD | Command | Power-ups | Clocks with BUSY high | Time at 100 MHz |
|---|---|---|---|---|
| 00 | enroll | pass BL, then pass BLB | 188 | 1.88 us |
| 01 | read key | one unbiased, after a walk of the mask that counts its bits, then a walk that packs KEY | 2 (i + 1) + 94, where i is the index of the 128th selected bit: 350 to 606 | 3.5 to 6.1 us |
| 01 | read key, mask of fewer than 128 bits | none, FAIL after the counting walk | 256 | 2.56 us |
| 01 | read key, no mask | none, answered with DONE and FAIL | 0 | on the edge that takes START |
| 10 | pattern test | one unbiased, 3 reads and 2 writes of every row | 254 | 2.54 us |
| 11 | none, answered with DONE and FAIL | none | 0 | on the edge that takes START |

## Electrical characteristics

Min and max are over the five corners and both dies of signoff's fixed seeds, and typ is the tt
figure (the mean of the two dies where a row has mismatch). A row with one condition gives its
figures there. In the Netlist column, extracted means that the array and its pass devices were
simulated as extracted from the drawn layout with every other block as schematic, schematic means
that no block was extracted, and model means the behavioural model. The Limit column holds the
specification's rows and the project's own rows of `signoff/morkey.toml`. The Run column names the
clean-clone CI run (`.ci/run`, which runs `signoff run` on `signoff/morkey.toml` and
`signoff/morkey_array.toml`) by its commit.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Netlist | Run |
|---|---|---|---|---|---|---|---|---|
| Efficiency e, selected cells over 256 | enrollment at tt | 0.7500 | 0.7754 | 0.8008 |  | 0.50 to 0.85 | extracted | db07c68 |
| Ones among selected bits | enrollment at tt | 47.80 | 48.38 | 48.96 | % | 40 to 60 | extracted | db07c68 |
| Cell offset sigma, nfet-equivalent | drawn mismatch of each die | 50.49 | 50.87 | 51.24 | mV | 30 to 52 | extracted | db07c68 |
| Flips among selected cells, unbiased power-up | five corners | 0 | 0 | 0 |  | 0 | extracted | db07c68 |
| Errors in 10^6 unbiased power-ups of the selected bits, worst of ten noisy enrollments | five corners | 0 | 0, 0 | 0 |  | 0 | model | db07c68 |
| The same with the noiseless enrollment | five corners | 0 | 0, 0 | 0 |  |  | model | db07c68 |
| Smallest selected margin in noise sigmas, worst of ten noisy enrollments | five corners | 6.91 | 9.61, 9.23 | 11.66 |  |  | model | db07c68 |
| Noise of one unbiased power-up, nfet-equivalent | five corners | 1.109 | 1.329 | 1.809 | mV | 2.4 (project row) | model (sampled kT/C from .noise, regeneration from seeded transients at the upper end of its 90 % interval, flicker) | db07c68 |
| Static estimate of the same, kept for comparison | five corners | 0.812 | 0.889 | 1.058 | mV |  | model (.noise) | db07c68 |
| Spread of x(c) - x(tt) | four corners other than tt | 0.082 |  | 0.428 | mV |  | model | db07c68 |
| Model e against the transistor array | tt | 0.0039 |  | 0.0234 |  | 0.06 | model | db07c68 |
| Each die's bias window | tt, both passes | 14.09 |  | 14.30 | mV | 10 to 30 | model | db07c68 |
| Sequencer logic bench failures | 18 cases |  | 0 |  |  | 0 | RTL and macro model | 42c707d, c99df44, db07c68 |
| Unknown outputs after reset | 803 resets |  | 0 |  |  | 0 | RTL, Icarus | 42c707d, c99df44, db07c68 |
| Sequencer routing violations |  |  | 0 |  |  | 0 | routed | 42c707d, c99df44, db07c68 |
| Sequencer setup slack, 5 % derate | slow and fast Liberty | 0.20 |  | 1.58 | ns | 0 or more | routed and extracted | 42c707d, c99df44 |
| Sequencer hold slack, 5 % derate | slow and fast Liberty | 0.24 |  | 0.28 | ns | 0 or more | routed and extracted | 42c707d, c99df44 |
| Pattern read-back errors | five corners | 0 | 0 | 0 |  | 0 | extracted | db07c68 |
| Energy, one unbiased power-up and 16 reads, over 256 bits | tt, from the macro's VDD pin (the five analog blocks), start of Reset to the end of the 16th read, the sequencer and the kit cells that drive its controls not counted | 0.4697 | 0.4775 | 0.4853 | pJ/bit | 0.5 | extracted | db07c68 |
| Energy, one unbiased power-up and 16 reads, over 256 bits | five corners, counted as above | 0.3421 | 0.4775 | 0.6979 | pJ/bit | none | extracted | db07c68 |
| Array rail at the first word-line opening | five corners | 100 | 100 | 100 | % of VDD | 95 or more | extracted | db07c68 |
| Array rail 10 to 90 % | five corners | 59.9 | 86.3 | 103.3 | ns | 40 to 120 | extracted | db07c68 |
| PWR_EN to 95 % of VDD on the rail | five corners | 86.7 | 123.0 | 164.1 | ns | 300 | extracted | db07c68 |
| One column's ramp against the whole array | tt |  | 10.93 |  | % | 10 (not met) | extracted | db07c68 |
| Header-off array supply current | tt |  | 0.198 |  | nA | 1 | extracted | db07c68 |
| Header-off array supply current | ff_hot |  |  | 0.833 | nA | 40 (stretch) | extracted | db07c68 |
| Bias equivalent, default code | five corners, both passes and neighbour states | 12.86 | 14.93 to 14.97 | 16.88 | mV | 10 to 30 | schematic | db07c68 |
| Shift of the unbiased flip point, 5 mV forced on buffer A | five corners | 0 | 0 | 0.25 | mV | 0.5 | schematic | db07c68 |
| Buffer phase margin, worst of A and B in both enrollment passes, A at code 15 and B on both buses, array and columns as load | five corners | 63.4 | 72.7 | 77.6 | deg | 60 or more | extracted | db07c68 |
| Bitline bias error at word-line close | five corners | 0.084 | 0.125 | 0.211 | mV | 1 | extracted | db07c68 |
| Stored difference against the buses, larger column parity | five corners | 0.143 | 0.201 | 0.246 | mV | 0.5 | extracted | db07c68 |
| Lowest cell node through Close, whole array | five corners | 0.057 | 0.071 | 0.084 | V | -0.1 or more | extracted | db07c68 |
| Lowest cell node through Close, column bench | five corners | 0.059 | 0.077 | 0.093 | V | -0.1 or more | schematic | db07c68 |
| Common-mode difference at the end of Close | five corners | 2.33 | 3.87 | 3.87 | mV | 5 | extracted | db07c68 |
| Cell node capacitance, other node held | tt, ss_cold, ff_hot | 12.10 | 14.08 | 16.69 | fF | 3.5 or more | extracted | db07c68 |

The runs:

- db07c68, recorded in `README.md` and `doc/cpu_budget.md`. Its figures are read from that run's
  `build/signoff/morkey/spec/values.csv` and `build/signoff/morkey_array/spec/values.csv` and, for
  the margins, the noise parts and the energy at each corner, from what the model and puf benches
  print for each corner and die.
- 42c707d and c99df44, the runs in which the sequencer's flow last changed. The run of db07c68
  gave the same slow-corner slacks (0.2035 and 0.2356 ns).

Notes on the figures:

- The energy limit is set at tt. The whole-macro decks carry an estimated wire load on every net
  between the blocks, and the column its own bitline wiring (`spice/morkey_macro.spice`,
  `spice/morkey_column.spice`). Of the 124.3 pJ at tt on die 2, the 16 reads take 54.4 pJ, Bias
  25.1 pJ, the Ramp 22.7 pJ, Close 13.0 pJ, Float 4.2 pJ and Reset 4.8 pJ. In each read one bitline
  of each pair swings fully, so each femtofarad on a bitline costs about 0.0036 pJ/bit. The
  capacitors between the cell nodes are charged to VDD in every power-up, about 5.6 pJ by C V^2
  (6.7 fF a cell), which the Ramp carries. At ff_hot one power-up and 16 reads take 0.68 to
  0.70 pJ/bit and at fs_cold 0.58 to 0.61 pJ/bit.
- One column's ramp stands 10.9 % from the whole array's at tt (1.3 % at ss_cold, `signoff sim`),
  against the project row's 10 %. It stands in `signoff/pending` with what was tried.
- Each block's shortest bench also ran at the crossings of the specification's ranges that the
  corners leave out (`make crossings`, recorded in `doc/design_notes.md`). With the present bias
  generator, buffer_loop, bias_startup and close_edge ran at all five (ss, -40 C, 1.62 V with low
  and 1.98 V with typical resistors and capacitors, ff, 105 C, 1.62 V with high ones, sf, -40 C,
  1.98 V and fs, 105 C, 1.62 V): every buffer in every mode has 63.0 to 84.4 deg, the bitline bias
  error at word-line close is 0.080 to 0.531 mV and the common-mode difference at the end of Close
  1.60 to 3.72 mV (`signoff sim crossings/morkey_crossings.toml`, one bench and crossing each,
  before the column carried its own bitline wiring). The other benches last ran at the crossings
  before the capacitors between the cell nodes were drawn, and the pattern test at the fs, 105 C,
  1.62 V crossing then gave no errors.
- Transient runs in ngspice are noiseless, so the noise of a power-up enters only the model's error
  row. Its sampled part comes from .noise, and its regeneration part from seeded transients of
  matched cells whose sources are sized from .noise (`doc/design_notes.md`, Model). Per corner, in
  mV: tt 1.329, ss_cold 1.109, ff_hot 1.809, sf_hot 1.589, fs_cold 1.149, against 0.889, 0.812,
  1.058, 0.995 and 0.830 from the static estimate.

## Array rail ramp

![Array rail against time from PWR_EN at tt, ss_cold and ff_hot](rail_ramp.png)

`tools/plot_rail_ramp.py` (`make plots`) writes this plot. It runs the circuit of
`benches/switch_ramp.sp` as a plain ngspice deck at tt, ss_cold and ff_hot, with the array as
extracted from its layout and the switch and the 16 columns as schematics, and plots the rail of
the whole array against the time from the 50 % point of PWR_EN. The dots mark 95 % of VDD. These
decks gave 10 to 90 % times of 75.4, 106.0 and 56.0 ns and PWR_EN to 95 % in 114.3, 165.7 and
82.8 ns, the same as the switch_ramp rows of the CI run of 60be1bd at those corners. The ramp is
set by the switch's Miller capacitor, so the rail rises at nearly the same rate whatever the
array load. The Ramp phase of 300 ns leaves 134 ns of margin at ss_cold.

## Efficiency against bias code (model)

![Model efficiency against bias code, enrollment at tt, both dies](e_vs_code.png)

The model enrolls each die at tt with the window that its own bias levels give at each code, and
counts the cells whose preference lies outside the window on both sides. The table and the plot
are from `make sweeps` (the `code_sweep` bench of `sweeps/morkey_sweeps.toml` at tt on the two dies
of signoff's fixed seeds, model with block parameters from schematic runs and the mismatch of the
extracted array), and `tools/plot_sweeps.py` (`make sweep-plots`) draws them. At the default code
the transistor enrollment of the same dies gives 0.7188 and 0.7500.

| CODE | Window b_BL (mV), die 1, die 2 | e, die 1, die 2 |
|---|---|---|
| 0 | -0.1, -2.7 | 0.9922, 0.9375 |
| 1 | 2.0, -0.5 | 0.9453, 0.9883 |
| 2 | 4.1, 1.7 | 0.9219, 0.9688 |
| 3 | 6.3, 3.8 | 0.8867, 0.9023 |
| 4 | 8.4, 5.9 | 0.8398, 0.8555 |
| 5 | 10.5, 8.1 | 0.8047, 0.8242 |
| 6 | 12.7, 10.3 | 0.7617, 0.8086 |
| 7 | 14.8, 12.5 | 0.7344, 0.7695 |
| 8 | 16.9, 14.6 | 0.6953, 0.7344 |
| 9 | 19.0, 16.8 | 0.6719, 0.6953 |
| 10 | 21.2, 19.0 | 0.6406, 0.6758 |
| 11 | 23.3, 21.2 | 0.6133, 0.6328 |
| 12 | 25.4, 23.3 | 0.5820, 0.5820 |
| 13 | 27.5, 25.5 | 0.5391, 0.5469 |
| 14 | 29.7, 27.7 | 0.5078, 0.5039 |
| 15 | 31.8, 29.8 | 0.4648, 0.4844 |

![Bias equivalent of die 1 against code at the five corners (model)](bias_vs_code.png)

The second plot is the bias equivalent of die 1 at each corner, the column's bias gain at that
corner times the die's own bias levels there, from the same sweeps. dV is linear in the code, and
the fs_cold corner, where VDD is highest and every tap a fixed fraction of it, leaves the
specification's 30 mV first, above code 11.

## Area

![Lower left corner of the drawn array with its pass row and pins](layout.png)

The array and its pass row are drawn (`tools/draw_array.py`, plot by `tools/plot_layout.py`). The
other blocks are schematic, and their areas are estimates from their devices. `tools/block_area.py`
(`make areas`) reads each block's SPICE file and sums one footprint per device:

- nfet_01v8 and pfet_01v8: (W + 2 x 0.29 um) x (L + 2 x 0.25 um)
- res_high_po: (w + 2 x 0.4 um) x (l + 2 x 2.2 um), for the two contact heads
- cap_mim_m3_1: (w + 2 x 0.5 um) x (l + 2 x 0.5 um)

The sum is multiplied by a routing factor of 2.5 for wiring, wells and taps. The same rule on the
array's own devices gives 4300 um2 against the 5008 um2 that are drawn, a factor of 1.16, because
the cells' MIM capacitors sit over their transistors while the rule counts them in full. The MIM
capacitors of the other blocks are counted in full too, although they could sit over other
devices.

| Block | Instances | Area each (um2) | Area in the macro (um2) | Source |
|---|---|---|---|---|
| morkey_array with 16 pass pairs | 1 | 5008 | 5008 | drawn, 83.5 x 60.0 um (`morkey_array.area_um2`, CI run of db07c68) |
| morkey_decoder | 1 | 1093 | 1093 | estimate from 202 devices |
| morkey_switch | 1 | 1884 | 1884 | estimate from 61 devices |
| morkey_bias | 1 | 8663 | 8663 | estimate from 250 devices |
| morkey_column | 16 | 86 | 1382 | estimate from 28 devices |
| morkey_seq | 1 | 112500 | 112500 | core of the OpenROAD flow, 3546 cells at 35 % utilisation (flow bench, CI run of 42c707d) |
| Macro | | | 130530 | sum of the rows above |

The macro figure leaves out the wiring between the blocks. The sequencer's core is sized for
routing at 35 % utilisation and holds 512 flip-flops of mask and row data and 128 of key. The Miller capacitors
take 882 of the 3465 um2 device sum of the bias generator (two of 20 x 20 um) and 441 of the
754 um2 of the switch (one of 20 x 20 um).
