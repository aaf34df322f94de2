# Morkey

Morkey is a 256-bit SRAM power-up PUF macro on SKY130 that gives each die a 128-bit key. It uses
bitline-bias preselection: at enrollment the 16 x 16 array of 6T cells powers up twice, first with
BL a few millivolts above BLB and then the other way round, and only the cells that read the same
value both times are kept. A kept cell's mismatch beats the bias in both directions, so it gives its
enrolled value on every later unbiased power-up, at every corner, without error correction.

The circuits are hand-written SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po and
cap_mim_m3_1. The array and its bitline pass devices are drawn (`tools/draw_array.py`, 75.8 x
53.6 um, 4062 um2), and every sign-off run simulates the array as extracted from that layout, with
the decoder, switch, bias generator and columns as schematics. The sequencer is SystemVerilog,
and it acts in every whole-macro simulation as its RTL in ngspice's d_cosim, with its outputs driven
onto the macro by kit buffer cells at transistor level.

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

Every figure below is from the clean-clone `.ci/run` of commit 20b2a05 (`signoff run
signoff/morkey.toml` and `signoff run signoff/morkey_array.toml`), on the two dies of signoff's
fixed seeds where a row has mismatch. In the whole-macro rows (puf bench) the
array and its pass devices are extracted from the drawn layout and the decoder, switch, bias
generator and columns are schematics. The block rows are schematic unless marked extracted. The
full sign-off, corner by corner, is in `build/signoff/morkey/spec/table.md` after a run. The
datasheet and the behavioural model are not built yet.

| Row | Limit | Figure | Corners | Netlist |
|---|---|---|---|---|
| Efficiency e | 0.50 to 0.85 | 0.7188, 0.7500 | tt | extracted array |
| Ones among selected | 40 to 60 % | 55.43, 51.56 % | tt | extracted array |
| Flips against enrollment | 0 | 0 on both dies | all five | extracted array |
| Pattern errors | 0 | 0 on both dies | all five | extracted array |
| Energy, power-up and 16 reads | 0.5 pJ/bit | 0.4544, 0.4175 pJ/bit | tt | extracted array |
| Rail at the first read | 95 % or more | 100.05 to 100.07 % | all five | extracted array |
| Cell offset sigma | 30 to 52 mV | 45.68, 44.39 mV | tt | drawn mismatch |
| Bias equivalent, default code | 10 to 30 mV | 16.88 (tt), 17.38 to 17.62 (ss_cold), 16.12 to 16.62 (ff_hot), 13.12 to 13.62 (sf_hot), 20.88 mV (fs_cold) | all five | schematic column |
| Buffer A offset moving the unbiased flip point | 0.5 mV | 0 to 0.25 mV | all five | schematic |
| Lowest node through Close, column bench | -0.1 V or more | 0.059 to 0.093 V | all five | schematic |
| Lowest node through Close, whole array | -0.1 V or more | 0.036 to 0.069 V | all five | extracted array |
| Common-mode difference at the end of Close | 5 mV | 1.78 to 2.75 mV, 5.33 mV at sf_hot (not met) | all five | extracted array |
| Header-off array supply current | 1 nA | 0.198 nA | tt | extracted array |
| Header-off current, stretch | 40 nA | 0.833 nA | ff_hot | extracted array |
| Buffer phase margin | 60 deg or more | 70.6 to 78.1 deg | all five | extracted array as load |
| Bitline bias error at word-line close | 1 mV | 0.071 to 0.765 mV | all five | extracted array as load |
| Rail 10 to 90 % | 40 to 120 ns | 56.0 to 106.0 ns, one column within 4.1 % | all five | extracted array as load |
| PWR_EN to 95 % of VDD | 300 ns | 82.8 to 165.7 ns | all five | extracted array as load |
| Cell node capacitance | 3.5 fF or more | 4.73 (tt), 5.36 (ss_cold), 4.46 fF (ff_hot) | three | extracted |
| Array DRC, LVS | 0 errors, match | 0 errors in KLayout and Magic, LVS match | | extracted |
| Array area | | 4062 um2 (75.8 x 53.6 um) | | drawn |

The run took 192 CPU-min of sign-off in 32 minutes on 8 cores (`doc/cpu_budget.md`). The rows that
are not met, and the parts that are not built yet (the model, the logic bench, the reset test, the
flow, the sequencer's mask port and two planted faults), are listed with their reasons in
`signoff/pending`. The crossings outside CI are recorded in `doc/design_notes.md`.

## Use

Two commands do all the set-up on a fresh machine of this kind (the EDA tools and the SKY130 kit
under `PDK_ROOT` are part of the machine; Python packages are installed by the commands):

```
make enroll     # enrolls one die of the transistor macro at tt and prints e and the mask
make test       # builds everything from source and runs the tests; .ci/run calls this
```

`make enroll` took 3 min 54 s on one core (229 s of CPU, schematic array) and prints each phase as
the simulation reaches it. `--seed` and `--code` of `python3 -m morkey.enroll` choose another die
and bias code. `make crossings` runs each block's shortest bench at the crossings of the
specification's ranges that CI's corners leave out (about 45 CPU-min, outside CI).

The project needs the `signoff` command, which is its sign-off. `.ci/run` runs `make test`, then
`signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending`. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the top-level netlist `morkey_macro.spice` |
| `rtl/` | the sequencer `morkey_seq.sv` and its d_cosim wrapper |
| `benches/` | plain ngspice decks that signoff runs |
| `morkey/` | the command benches (`puf`, `bias_equivalent`), measurements and the enrollment job |
| `tools/` | generators of the array netlist, its layout and the layout plot |
| `tests/` | pytest tests; `tests/cases/` holds the inputs that they do not make at run time, and `tests/faults/` the planted faults |
| `doc/` | design review table, design notes, CPU budget and the layout plot |
| `signoff/` | the two sign-off configurations (`morkey.toml` of kind models, `morkey_array.toml` of kind analog for the drawn array), the locked limits and the pending list |
| `crossings/` | the configuration of the crossings run outside CI |
