# Morkey

Morkey is a 256-bit SRAM power-up PUF macro on SKY130 that gives each die a 128-bit key. It uses
bitline-bias preselection: at enrollment the 16 x 16 array of 6T cells powers up twice, first with
BL a few millivolts above BLB and then the other way round, and only the cells that read the same
value both times are kept. A kept cell's mismatch beats the bias in both directions, so it gives its
enrolled value on every later unbiased power-up, at every corner, without error correction.

The circuits are hand-written SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po and
cap_mim_m3_1. The array and its bitline pass devices are drawn (`tools/draw_array.py`, 83.5 x
60.0 um, 5008 um2), and every sign-off run simulates the array as extracted from that layout, with
the decoder, switch, bias generator and columns as schematics. Each cell carries two MIM capacitors
between its nodes, which cut the noise of a power-up to about half without adding to its mismatch.
The sequencer is SystemVerilog. It acts as its RTL in ngspice's d_cosim, with its outputs driven onto the macro by kit buffer cells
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

The figures below are from the clean-clone `.ci/run` of commit db07c68 (`signoff run
signoff/morkey.toml` and `signoff run signoff/morkey_array.toml`), on the two dies of signoff's
fixed seeds where a row has mismatch. In the whole-macro rows the array and its pass devices are
extracted from the drawn layout and the decoder, switch, bias generator and columns are
schematics, with estimated wire loads on the nets between the blocks. The model rows take their
block parameters from schematic runs and the mismatch of the extracted array. The datasheet (`doc/datasheet.md`) gives every figure with its minimum, typical
and maximum over the corners, the model's e against bias code, and the area of each block.

| Row | Limit | Figure | Corners | Netlist |
|---|---|---|---|---|
| Efficiency e | 0.50 to 0.85 | 0.7500, 0.8008 | tt | extracted array |
| Ones among selected | 40 to 60 % | 48.96, 47.80 % | tt | extracted array |
| Flips against enrollment | 0 | 0 on both dies | all five | extracted array |
| Pattern errors | 0 | 0 on both dies | all five | extracted array |
| Energy of one power-up and 16 reads, from the macro's VDD pin between the start of Reset and the end of the 16th read (the analog blocks, without the sequencer and the kit cells driving its controls) | 0.5 pJ/bit | 0.4697, 0.4853 pJ/bit | tt | extracted array |
| Errors in 10^6 power-ups (model), worst of ten noisy enrollments | 0 | 0 on both dies, smallest margin 6.91 noise sigmas (ff_hot) | all five | model |
| Power-up noise (model, project row) | 2.4 mV | 1.109 (ss_cold) to 1.809 mV (ff_hot) | all five | model |
| Model e against transistors | 0.06 | 0.0234, 0.0039 | tt | model, extracted array |
| Each die's bias window (model, project row) | 10 to 30 mV | 14.09 to 14.30 mV | tt | model |
| Rail at the first read | 95 % or more | 100 % | all five | extracted array |
| Cell offset sigma | 30 to 52 mV | 51.24, 50.49 mV | tt | drawn mismatch |
| Bias equivalent, default code | 10 to 30 mV | 12.86 (sf_hot) to 16.88 mV (fs_cold) | all five | schematic column |
| Buffer A offset moving the unbiased flip point | 0.5 mV | 0 to 0.25 mV | all five | schematic |
| Lowest node through Close, column bench | -0.1 V or more | 0.059 to 0.093 V | all five | schematic |
| Lowest node through Close, whole array | -0.1 V or more | 0.057 to 0.084 V | all five | extracted array |
| Common-mode difference at the end of Close | 5 mV | 2.33 to 3.87 mV | all five | extracted array |
| Stored difference against the buses by column parity (project row) | 0.5 mV | 0.143 to 0.246 mV | all five | extracted array |
| Header-off array supply current | 1 nA | 0.198 nA | tt | extracted array |
| Header-off current, stretch | 40 nA | 0.833 nA | ff_hot | extracted array |
| Buffer phase margin, every mode of A and B | 60 deg or more | 63.4 (fs_cold) to 77.6 deg | all five | extracted array and columns as load |
| Bitline bias error at word-line close | 1 mV | 0.084 to 0.211 mV | all five | extracted array as load |
| Rail 10 to 90 % | 40 to 120 ns | 59.9 to 103.3 ns | all five | extracted array as load |
| One column's ramp against the whole array (project row) | 10 % | 10.93 % (not met) | tt | extracted array and schematic column |
| PWR_EN to 95 % of VDD | 300 ns | 86.7 to 164.1 ns | all five | extracted array as load |
| Logic bench failures | 0 | 0 of 18 cases | | sequencer RTL and macro model |
| Unknown outputs after reset | 0 | 0 after 803 resets | | sequencer RTL in Icarus |
| Routing violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 0.20 ns (slow), 0.24 ns (slow) | slow and fast Liberty, 5 % derate | sequencer, routed and extracted |
| Cell node capacitance | 3.5 fF or more | 12.10 to 16.69 fF | three | extracted |
| Array DRC, LVS | 0 errors, match | 0 errors in KLayout and Magic, LVS match | | extracted |
| Array area | | 5008 um2 (83.5 x 60.0 um) | | drawn |

The four planted faults are caught in CI: the Miller capacitor on the wrong node (phase margin),
the tap select wired two code bits low (each die's bias window), a pass device drawn at half width
(LVS) and the mask compare written as OR (logic bench). The model's noise of one power-up is 1.11
to 1.81 mV over the corners, from the sampled kT/C part, the regeneration noise of seeded
transients of matched cells (the upper end of its 90 % interval) and flicker, and after ten noisy
enrollments every selected cell lies at least 6.91 noise sigmas from its flip point, so the errors
row is met on both dies at every corner (`doc/design_notes.md`, Model). One row is not met and
stands in `signoff/pending`: one column's share ramps 10.9 % faster than the whole array at tt. The
list also holds the parts not built yet (the window's reference and spread, R20, R21, R23, R30, R32
and R33). That run took 371.6 CPU-min in all, over the budget of 240: 8.9 for the tests, 361.8
for `signoff/morkey.toml` in 53.8 minutes on 8 cores and 0.9 for `signoff/morkey_array.toml`.
Every model run now simulates its own matched blocks, and no CPU has yet been found to pay for them
(`doc/cpu_budget.md`).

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
| `make crossings` | each block's shortest bench at the five crossings of the specification's ranges that CI's corners leave out (about 45 CPU-min for four, not timed whole since ss at -40 C and 1.98 V was added) |
| `make sweeps`, `make sweep-plots` | the model at every bias code, both dies, every corner, and the plots of e and the bias equivalent against code (about 8 CPU-min a corner while the model's blocks were shared, not yet measured with each run simulating its own) |
| `make plots` | the array rail against time at three corners |
| `make flow` | the sequencer through the stock OpenROAD flow, into `build/flow` |
| `make areas` | the area estimate of each schematic block |

The project needs the `signoff` command, which is its sign-off, and the machine's ngspice, Icarus,
Verilator, Yosys, OpenROAD flow, Magic, netgen and KLayout. `.ci/run` runs `make test`, then
`signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending`. It prints
the CPU minutes of the tests and of each configuration, and their total against the budget of 240
CPU-min. No step before the sign-off simulates anything for it: every bench run, the model's
included, simulates all that its rows use. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the top-level netlist `morkey_macro.spice` |
| `rtl/` | the sequencer `morkey_seq.sv` and its d_cosim wrapper |
| `model/` | the real-number model: the cell equations, the array model of the `model` bench and the macro model of the logic bench |
| `flow/` | the OpenROAD design configuration, SDC and Tcl of the sequencer |
| `benches/` | plain ngspice decks that signoff runs, and the logic bench and reset test of the sequencer |
| `morkey/` | the command benches (`puf`, `bias_equivalent`, `buffer_loop`, `model`, `logic_bench`, `reset_test`, `flow`), the regeneration noise of the model bench, measurements and the enrollment job |
| `tools/` | generators of the array netlist, its layout, the logic bench's cell files, the plots and the area estimate |
| `tests/` | pytest tests; `tests/cases/` holds the inputs that they do not make at run time, and `tests/faults/` the planted faults |
| `doc/` | datasheet, design review table, design notes, CPU budget and the plots |
| `signoff/` | the two sign-off configurations (`morkey.toml` of kind models, `morkey_array.toml` of kind analog for the drawn array), the locked limits and the pending list |
| `crossings/`, `sweeps/` | the configurations of the crossings and the code sweeps, run outside CI |
