.subckt morkey_bitcell BL BLB WL VDDA VSS

* PULL-DOWN PAIR
* 0.5/0.2 gives 31.6 mV delvto sigma per device in the kit's expressions, 44.7 mV for the pair,
* which carries the decision, outweighs the pull-up and access pairs and sets the cell offset sigma.
xpd_q    q  qb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.2  ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd_qb   qb q  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.2  ad=0.145 as=0.145 pd=1.58 ps=1.58

* PULL-UP PAIR
* Long and weak: 7.4 mV sigma per device, a small weight in the decision at every corner,
* easy to write through the pass and access devices, and most of the 3.8 fF node capacitance.
xpu_q    q  qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu_qb   qb q  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

* ACCESS PAIR
* W/L of 0.84 against 2 for the pull-down keeps a read from flipping the cell.
xax_q    BL  WL q   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xax_qb   BLB WL qb  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends morkey_bitcell
