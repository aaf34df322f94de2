.subckt morkey_bitcell BL BLB WL VDDA VSS

* PULL-DOWN PAIR
* 0.5/0.185 gives 34.5 mV delvto sigma per device in the kit's expressions, 48.8 mV for the pair,
* which carries the decision and sets the cell offset sigma (48 to 52 mV with the pull-up term).
xpd_q    q  qb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.185 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd_qb   qb q  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.185 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PULL-UP PAIR
* Long and weak: 7.4 mV sigma per device, a small weight in the decision at every corner,
* and easy to write through the pass and access devices.
xpu_q    q  qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu_qb   qb q  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

* ACCESS PAIR
* W/L of 0.84 against 2.7 for the pull-down keeps a read from flipping the cell.
xax_q    BL  WL q   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xax_qb   BLB WL qb  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

* NODE CAPACITORS
* One MIM plate a node over its own half of the cell, its top plate on the other node, so the two
* form anti-parallel capacitors between q and qb. 1.0 x 1.3 um gives 3.3 fF each, 6.7 fF between
* the nodes. A capacitor between the nodes looks the same from either side, so its own mismatch
* does not move the flip point, while a plate on a supply moved it by 1.7 mV for one sigma.
* On the model bench 1.0 x 1.0 um plates between the nodes gave 1.36 mV of power-up noise at tt,
* against 1.96 mV with the plates on VDDA.
xcap_q   qb q  sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.3
xcap_qb  q  qb sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.3

.ends morkey_bitcell
