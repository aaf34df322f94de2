.subckt morkey_switch PWR_EN RAIL_DIS VDDA VDD VSS

* INPUT BUFFER
xinv1_p en_n PWR_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv1_n en_n PWR_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv2_p en en_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv2_n en en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* RAMP REFERENCE
* It runs only from PWR_EN until the end of the ramp, when the off latch below stops it.
* The two series switches are 2/0.5 so that together they drop no more than one 1/0.5,
* which keeps the reference current and the ramp rate.
xref_sw ref_en en_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_sw_off ref_top off ref_en VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_r ref_top nbias VSS sky130_fd_pr__res_high_po w=0.35 l=115
xref_d nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_off nbias en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xref_off_end nbias off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CURRENT-STARVED GATE DRIVE
xpull_up gate en VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstarve_sw gate en starve VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstarve_1 starve nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstarve_2 starve nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GATE PRESET
* A scaled copy of the header against a small sink marks the gate level at which the header
* starts to conduct. The fast pull-down is throttled by that detector as the gate nears the
* level, and a latch turns it off for good once the detector has fired.
xdet_p sense gate VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
xdet_n sense nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdet_rst sense en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* done latch, done = nor(en_n, done_n) and done_n = nor(sense, done)
xl1_pa l1 en_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl1_pb done done_n l1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl1_na done en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl1_nb done done_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl2_pa l2 sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl2_pb done_n done l2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl2_na done_n sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xl2_nb done_n done VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* preset = nor(en_n, done)
xp_pa p1 en_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
xp_pb preset done p1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
xp_na preset en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_nb preset done VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi_p preset_n preset VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpi_n preset_n preset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* throttle, pull = nor(preset_n, sense)
xt_pa t1 preset_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
xt_pb pull sense t1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt_na pull preset_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt_nb pull sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfast gate pull fast VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_1 fast nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast_2 fast nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast_3 fast nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast_4 fast nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* END OF RAMP
* A weak copy of the header against a sink of the reference current fires only once the
* gate is about 0.4 V past the header's turn-on level, which it reaches only after the rail
* has settled. The latch then stops the reference, and a long nfet pulls the gate the rest
* of the way to VSS and holds it there through the readout.
xend_p ramp_end gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xend_n ramp_end nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xend_rst ramp_end en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* off latch, off = nor(en_n, off_n) and off_n = nor(ramp_end, off)
xo1_pa o1 en_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo1_pb off off_n o1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo1_na off en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo1_nb off off_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo2_pa o2 ramp_end VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo2_pb off_n off o2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xo2_na off_n ramp_end VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xo2_nb off_n off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold gate off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* RAIL DISCHARGE
* The rail is also held during the preset, because the gate step couples through the
* Miller capacitor and would pull the unpowered rail below ground.
xd_pa d1 RAIL_DIS VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
xd_pb dis_n preset d1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
xd_na dis_n RAIL_DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd_nb dis_n preset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd_ip dis dis_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_in dis dis_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdischarge VDDA dis VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* HEADER AND MILLER CAPACITOR
xheader VDDA gate VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=2.9 as=2.9 pd=22 ps=22
xmiller gate VDDA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends morkey_switch
