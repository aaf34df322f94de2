.subckt morkey_column BL BLB PRE_N SAE DOUT VDD VSS

* BITLINE WIRING
* 16.5 um from the column's top edge to the sense amplifier inputs at 0.14 fF/um
cwire_bl BL VSS 2.3f
cwire_blb BLB VSS 2.3f

* PRECHARGE AND EQUALISE
* L of 0.5 um keeps the off current of these devices in the pA range at ff_hot.
xpre_bl BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpre_blb BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xeq BL PRE_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SENSE AMPLIFIER
* The bitlines reach only the gates of the input pair, so the latch never loads them.
* The long tail starves the pair, which then runs near threshold with the bitlines at VDD
* and refers less of the latch mismatch to its input. With every pair and latch device at
* 2/0.5 the offset sigma is 7.6 mV (30 mismatch samples at tt), and a decision takes about
* 60 % of the charge of the 4/0.5 latch.
xtail tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_bl x_bl BL tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_blb x_blb BLB tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlat_nbl sa_bl sa_blb x_bl VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlat_nblb sa_blb sa_bl x_blb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlat_pbl sa_bl sa_blb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlat_pblb sa_blb sa_bl VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst_bl sa_bl SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrst_blb sa_blb SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrst_xbl x_bl SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrst_xblb x_blb SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT LATCH
* Identical low-threshold inverters load the latch outputs, so the set-reset latch and
* its state never unbalance the sense amplifier. They trip only on a resolved output.
xs_p set sa_bl VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs_n set sa_bl VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xr_p reset sa_blb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr_n reset sa_blb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* q = nor(reset, q_n), q_n = nor(set, q), minimum size because only DOUT hangs on it
xq_pa q_1 reset VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq_pb q q_n q_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq_na q reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq_nb q q_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqn_pa qn_1 set VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqn_pb q_n q qn_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqn_na q_n set VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqn_nb q_n q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT DRIVER
* DOUT carries a wire and one kit buffer input.
xout_p DOUT q_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xout_n DOUT q_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends morkey_column
