# Morkey

Morkey is a 256-bit SRAM power-up PUF macro on SKY130 that gives each die a 128-bit key. It uses
bitline-bias preselection: at enrollment the 16 x 16 array of 6T cells powers up twice, first with
BL a few millivolts above BLB and then the other way round, and only the cells that read the same
value both times are kept. A kept cell's mismatch beats the bias in both directions, so it gives its
enrolled value on every later unbiased power-up, at every corner, without error correction.

The circuits are hand-written SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po and
cap_mim_m3_1. The array and its bitline pass devices are drawn (`tools/draw_array.py`, 75.8 x
53.6 um, 4062 um2), and every sign-off run simulates the array as extracted from that layout, with
the decoder, switch, bias generator and columns as schematics. The sequencer is SystemVerilog.
It acts as its RTL in ngspice's d_cosim, with its outputs driven onto the macro by kit buffer cells
at transistor level, in every corner run (unbiased power-up, readout and pattern test) and in
`make enroll`. The enrollment decks of the benches drive the same controls from sources at its
phase lengths and read the cells at the end of the ramp, which gives the same e on both dies for a
fifth of the CPU.

Each power-up runs Reset (4 clocks of 10 ns), Bias (6), Close (3), Float (1) and Ramp (30), then
reads the 16 rows in 3 clocks each. The word lines close in Close with a slow, current-limited edge
made in the decoder while PASS and the bias buffers still hold the bitlines, PASS turns off one
clock later, and precharge waits until the ramp is over. The default bias code is 8.

## Block diagram

```
 CODE[3:0]                        CLK RST_N CMD[1:0] START
     |                                      |
 +---v--------------+  BIAS_EN, SEL,  +-----v-----------------------------+
 | morkey_bias      |  BUS_DIS, WR    | morkey_seq                        |
 | res_high_po taps,|<---------------| phases, row counter, first-pass   |
 | buffers A and B, |                | data, mask, pattern check         |
 | bus select,      |                +--+-----------+----------+---------+
 | bus drivers      |                   | A, WL_EN, | PWR_EN,  | PRE_N,  ^ DOUT[15:0]
 +--+-----------+---+                   | WL_ALL    | RAIL_DIS | SAE     |
    | BIAS_BL   | BIAS_BLB          +---v------+ +--v-------+ |         |
 +--v-----------v---+   WL[15:0]    | decoder  | | switch   | |         |
 | morkey_array     |<--------------| NAND2 and| | header,  | |         |
 | 256 bitcells,    |               | drivers  | | ramp,    | |         |
 | 16 pass pairs    |<--------------+----------+ | discharge| |         |
 +--+---------------+        VDDA                +--+-------+ |         |
    | BL, BLB x 16   <---------------------------------+      |         |
 +--v------------------------------------------------------v--+         |
 | morkey_column x 16: precharge, equalise, latch-type sense amplifier  |--+
 +----------------------------------------------------------------------+
```

## Results

The figures below are from the clean-clone `.ci/run` of commit db32ad5 (`signoff run
signoff/morkey.toml` and `signoff run signoff/morkey_array.toml`), on the two dies of signoff's
fixed seeds where a row has mismatch. In the whole-macro rows the array and its pass devices are
extracted from the drawn layout and the decoder, switch, bias generator and columns are
schematics. The model rows take their block parameters from schematic runs and the mismatch of the
extracted array. The datasheet (`doc/datasheet.md`) gives every figure with its minimum, typical
and maximum over the corners, the model's e against bias code, and the area of each block.

| Row | Limit | Figure | Corners | Netlist |
|---|---|---|---|---|
| Efficiency e | 0.50 to 0.85 | 0.7188, 0.7500 | tt | extracted array |
| Ones among selected | 40 to 60 % | 55.43, 51.56 % | tt | extracted array |
| Flips against enrollment | 0 | 0 on both dies | all five | extracted array |
| Pattern errors | 0 | 0 on both dies | all five | extracted array |
| Energy, power-up and 16 reads | 0.5 pJ/bit | 0.4544, 0.4175 pJ/bit | tt | extracted array |
| Errors in 10^6 power-ups (model), worst of ten noisy enrollments | 0 | 1397 and 1288 (tt), 534 and 43 (ss_cold), 6879 and 21442 (ff_hot), 3988 and 10829 (sf_hot), 560 and 61 (fs_cold), not met | all five | model |
| Model e against transistors | 0.06 | 0.0157, 0.0156 | tt | model, extracted array |
| Each die's bias window (model, project row) | 10 to 30 mV | 14.49 to 17.03 mV | tt | model |
| Rail at the first read | 95 % or more | 100 % | all five | extracted array |
| Cell offset sigma | 30 to 52 mV | 45.68, 44.39 mV | tt | drawn mismatch |
| Bias equivalent, default code | 10 to 30 mV | 13.19 (sf_hot) to 20.86 mV (fs_cold) | all five | schematic column |
| Buffer A offset moving the unbiased flip point | 0.5 mV | 0 to 0.19 mV | all five | schematic |
| Lowest node through Close, column bench | -0.1 V or more | 0.060 to 0.093 V | all five | schematic |
| Lowest node through Close, whole array | -0.1 V or more | 0.036 to 0.069 V | all five | extracted array |
| Common-mode difference at the end of Close | 5 mV | 1.78 to 2.75 mV, 5.33 mV at sf_hot (not met) | all five | extracted array |
| Header-off array supply current | 1 nA | 0.198 nA | tt | extracted array |
| Header-off current, stretch | 40 nA | 0.833 nA | ff_hot | extracted array |
| Buffer phase margin | 60 deg or more | 70.6 to 78.1 deg | all five | extracted array as load |
| Bitline bias error at word-line close | 1 mV | 0.071 to 0.765 mV | all five | extracted array as load |
| Rail 10 to 90 % | 40 to 120 ns | 56.0 to 106.0 ns, one column within 4.1 % | all five | extracted array as load |
| PWR_EN to 95 % of VDD | 300 ns | 82.8 to 165.7 ns | all five | extracted array as load |
| Logic bench failures | 0 | 0 of 18 cases | | sequencer RTL and macro model |
| Unknown outputs after reset | 0 | 0 after 803 resets | | sequencer RTL in Icarus |
| Routing violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 0.20 ns (slow), 0.24 ns (slow) | slow and fast Liberty, 5 % derate | sequencer, routed and extracted |
| Cell node capacitance | 3.5 fF or more | 4.40 to 5.31 fF | three | extracted |
| Array DRC, LVS | 0 errors, match | 0 errors in KLayout and Magic, LVS match | | extracted |
| Array area | | 4062 um2 (75.8 x 53.6 um) | | drawn |

The four planted faults are caught in CI: the Miller capacitor on the wrong node (phase margin),
the tap select wired two code bits low (each die's bias window), a pass device drawn at half width
(LVS) and the mask compare written as OR (logic bench). The errors row is out of reach at the
default code. The model's noise of one power-up is 2.56 to 3.38 mV over the corners, from the
sampled kT/C part, the regeneration noise of seeded transients of matched cells (the upper end of
its 90 % interval) and flicker, and ten noisy enrollments keep cells 2.1 to 4.0 noise sigmas from
their flip points (`doc/design_notes.md`, Model). It stands in `signoff/pending` with the
common-mode row and the parts that are listed there. That run took 221.5 CPU-min in 34.9
minutes on 8 cores, against the budget of 240: 1.7 for `make typical`, 219.2 for
`signoff/morkey.toml` and 0.6 for `signoff/morkey_array.toml`, after 4.3 minutes of tests. A
later clean-clone run of e2e49f3, with the same decks and figures, took 277.1 CPU-min on the same
host running slower, over the budget (`doc/cpu_budget.md`).

`signoff sim` labels the puf and model rows "met on the schematic" or "missed on the schematic"
wherever a bench lists a block without layout, although their decks ran the extracted array, and
`signoff run` notes the blocks "simulated from the SPICE netlist". The puf decks ran the array and
its pass devices as extracted with the decoder, switch, bias generator and columns as schematics.
The model bench took each die's mismatch from the extracted array and its block parameters from
schematic runs of the bitcell, pass pair, decoder, switch, bias generator and column. The Netlist
column above says what each deck used.

## Use

Two commands do all the set-up on a fresh machine of this kind (the EDA tools and the SKY130 kit
under `PDK_ROOT` are part of the machine; Python packages are installed by the commands):

```
make enroll     # enrolls one die of the transistor macro at tt and prints e and the mask
make test       # builds everything from source and runs the tests; .ci/run calls this
```

`make enroll` took 3 min 54 s on one core (229 s of CPU, schematic array) and prints each phase as
the simulation reaches it. It enrolls through the sequencer and the sense amplifiers. `--seed`
and `--code` of `python3 -m morkey.enroll` choose another die and bias code. Longer runs are make
targets outside CI, whose results are recorded in the docs:

| Target | Runs |
|---|---|
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges that CI's corners leave out (about 45 CPU-min) |
| `make sweeps`, `make sweep-plots` | the model at every bias code, both dies, every corner, and the plots of e and the bias equivalent against code (about 8 CPU-min a corner) |
| `make plots` | the array rail against time at three corners |
| `make flow` | the sequencer through the stock OpenROAD flow, into `build/flow` |
| `make areas` | the area estimate of each schematic block |

The project needs the `signoff` command, which is its sign-off, and the machine's ngspice, Icarus,
Verilator, Yosys, OpenROAD flow, Magic, netgen and KLayout. `.ci/run` runs `make test`, then
`make typical` (the model's matched column and noise at tt, which every model run shares), then
`signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending`. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the top-level netlist `morkey_macro.spice` |
| `rtl/` | the sequencer `morkey_seq.sv` and its d_cosim wrapper |
| `model/` | the real-number model: the cell equations, the array model of the `model` bench and the macro model of the logic bench |
| `flow/` | the OpenROAD design configuration, SDC and Tcl of the sequencer |
| `benches/` | plain ngspice decks that signoff runs, and the logic bench and reset test of the sequencer |
| `morkey/` | the command benches (`puf`, `bias_equivalent`, `model`, `logic_bench`, `reset_test`, `flow`), the regeneration noise of the model bench, measurements and the enrollment job |
| `tools/` | generators of the array netlist, its layout, the logic bench's cell files, the plots and the area estimate |
| `tests/` | pytest tests; `tests/cases/` holds the inputs that they do not make at run time, and `tests/faults/` the planted faults |
| `doc/` | datasheet, design review table, design notes, CPU budget and the plots |
| `signoff/` | the two sign-off configurations (`morkey.toml` of kind models, `morkey_array.toml` of kind analog for the drawn array), the locked limits and the pending list |
| `crossings/`, `sweeps/` | the configurations of the crossings and the code sweeps, run outside CI |
