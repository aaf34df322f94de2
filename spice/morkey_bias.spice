.subckt morkey_bias CODE0 CODE1 CODE2 CODE3 BIAS_EN SEL_BL SEL_BLB BUS_DIS WR_BL WR_BLB BIAS_BL BIAS_BLB VDD VSS

* One step of the string is one resistor of length step_l, so the code step is set here alone.
* Rbot and Rtop follow from it for Vcm near 0.134 V at 1.8 V. Every tap is a fixed fraction
* of VDD, so Vcm + dV(15) at 1.98 V is what bounds the step (1.79 mV at 1.8 V).
* The end resistance of the 12 um wide step is a large part of it, so step_l is
* not in proportion to the step.
.param step_l=0.555

* CONTROL INVERTERS
xinv_en_p   bias_en_n BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_en_n   bias_en_n BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbuf_en_p   enable bias_en_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbuf_en_n   enable bias_en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_c0_p   code0_n CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_c0_n   code0_n CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_c1_p   code1_n CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_c1_n   code1_n CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_c2_p   code2_n CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_c2_n   code2_n CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_c3_p   code3_n CODE3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_c3_n   code3_n CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_sb_p   sel_bl_n SEL_BL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_sb_n   sel_bl_n SEL_BL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_sbb_p  sel_blb_n SEL_BLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_sbb_n  sel_blb_n SEL_BLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_dis_p  bus_dis_n BUS_DIS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_dis_n  bus_dis_n BUS_DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_wb_p   wr_bl_n WR_BL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_wb_n   wr_bl_n WR_BL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_wbb_p  wr_blb_n WR_BLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_wbb_n  wr_blb_n WR_BLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BUFFER A ENABLE
* Buffer A runs only in the enrollment passes, so the key read draws B's current alone.
xany_p1     any_u SEL_BL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xany_p2     sel_any_n SEL_BLB any_u VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xany_n1     sel_any_n SEL_BL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xany_n2     sel_any_n SEL_BLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xena_p1     ena_u bias_en_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xena_p2     en_a sel_any_n ena_u VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xena_n1     en_a bias_en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xena_n2     en_a sel_any_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_ena_p  en_a_n en_a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_ena_n  en_a_n en_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BUFFER ROUTING LOGIC
* Buses go to the buffers only when no discharge or write is asserted.
xidle_p1    idle_p1 BUS_DIS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xidle_p2    idle_p2 WR_BL idle_p1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xidle_p3    idle WR_BLB idle_p2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xidle_n1    idle BUS_DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xidle_n2    idle WR_BL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xidle_n3    idle WR_BLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrun_p1     run_n BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrun_p2     run_n idle VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrun_n1     run_n BIAS_EN run_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrun_n2     run_s idle VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrun_ip     run run_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrun_in     run run_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* A to BIAS_BL when SEL_BL alone is set
xabl_p1     a_bl_n run VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xabl_p2     a_bl_n SEL_BL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xabl_p3     a_bl_n sel_blb_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xabl_n1     a_bl_n run abl_s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xabl_n2     abl_s1 SEL_BL abl_s2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xabl_n3     abl_s2 sel_blb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xabl_ip     a_bl a_bl_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xabl_in     a_bl a_bl_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* A to BIAS_BLB when SEL_BLB alone is set
xablb_p1    a_blb_n run VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xablb_p2    a_blb_n SEL_BLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xablb_p3    a_blb_n sel_bl_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xablb_n1    a_blb_n run ablb_s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xablb_n2    ablb_s1 SEL_BLB ablb_s2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xablb_n3    ablb_s2 sel_bl_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xablb_ip    a_blb a_blb_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xablb_in    a_blb a_blb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* B to each bus that A does not take
xbbl_p1     b_bl_n run VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbbl_p2     b_bl_n a_bl_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbbl_n1     b_bl_n run bbl_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbbl_n2     bbl_s a_bl_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbbl_ip     b_bl b_bl_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbbl_in     b_bl b_bl_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbblb_p1    b_blb_n run VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbblb_p2    b_blb_n a_blb_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbblb_n1    b_blb_n run bblb_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbblb_n2    bblb_s a_blb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbblb_ip    b_blb b_blb_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbblb_in    b_blb b_blb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BUS DRIVER LOGIC
* BUS_DIS wins over the writes, and both writes at once drive nothing.
xupbl_p1    up_bl_n WR_BL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xupbl_p2    up_bl_n wr_blb_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xupbl_p3    up_bl_n bus_dis_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xupbl_n1    up_bl_n WR_BL upbl_s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xupbl_n2    upbl_s1 wr_blb_n upbl_s2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xupbl_n3    upbl_s2 bus_dis_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xupblb_p1   up_blb_n WR_BLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xupblb_p2   up_blb_n wr_bl_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xupblb_p3   up_blb_n bus_dis_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xupblb_n1   up_blb_n WR_BLB upblb_s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xupblb_n2   upblb_s1 wr_bl_n upblb_s2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xupblb_n3   upblb_s2 bus_dis_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdnbl_p1    down_bl bus_dis_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdnbl_p2    down_bl up_blb_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdnbl_n1    down_bl bus_dis_n dnbl_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdnbl_n2    dnbl_s up_blb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdnblb_p1   down_blb bus_dis_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdnblb_p2   down_blb up_bl_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdnblb_n1   down_blb bus_dis_n dnblb_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdnblb_n2   dnblb_s up_bl_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* BUS DRIVERS
* Sized to write through the pass and access devices against 16 pull-ups at the fs section.
xdrv_bl_up   BIAS_BL  up_bl_n  VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrv_bl_dn   BIAS_BL  down_bl  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv_blb_up  BIAS_BLB up_blb_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrv_blb_dn  BIAS_BLB down_blb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE
* About 7.5 uA at tt. Short mirror devices keep nbias and pbias up within a few ns of BIAS_EN.
xref_sw     ref_top bias_en_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_r      ref_top nbias VSS sky130_fd_pr__res_high_po w=0.35 l=128
xref_diode  nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_off    nbias bias_en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xref_mirror pbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_pdiode pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_poff   pbias enable VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* STRING
* About 36 uA at tt. At start-up the tail current of each buffer flows through the gate
* capacitance of its wide input pair into the taps until the tail reaches its level, so
* the tap impedance sets the size of that kick. The widths are four times those needed for
* the levels alone, so the inputs recover from the kick well within the Bias phase.
xstr_sw     str_top bias_en_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstr_top1   str_top str_m1 VSS sky130_fd_pr__res_high_po w=1.4 l=47.5
xstr_top2   str_m1 str_m2 VSS sky130_fd_pr__res_high_po w=1.4 l=47.5
xstr_top3   str_m2 str_m3 VSS sky130_fd_pr__res_high_po w=1.4 l=47.5
xstr_top4   str_m3 tap15 VSS sky130_fd_pr__res_high_po w=1.4 l=47.5
xstr_s15    tap15 tap14 VSS sky130_fd_pr__res_high_po w=12 l={step_l}
xstr_s14    tap14 tap13 VSS sky130_fd_pr__res_high_po w=12 l={step_l}
xstr_s13    tap13 tap12 VSS sky130_fd_pr__res_high_po w=12 l={step_l}
xstr_s12    tap12 tap11 VSS sky130_fd_pr__res_high_po w=12 l={step_l}
xstr_s11    tap11 tap10 VSS sky130_fd_pr__res_high_po w=12 l={step_l}
xstr_s10    tap10 tap9 VSS sky130_fd_pr__res_high_po w=12 l={step_l}
xstr_s9     tap9 tap8 VSS sky130_fd_pr__res_high_po w=12 l={step_l}
xstr_s8     tap8 tap7 VSS sky130_fd_pr__res_high_po w=12 l={step_l}
xstr_s7     tap7 tap6 VSS sky130_fd_pr__res_high_po w=12 l={step_l}
xstr_s6     tap6 tap5 VSS sky130_fd_pr__res_high_po w=12 l={step_l}
xstr_s5     tap5 tap4 VSS sky130_fd_pr__res_high_po w=12 l={step_l}
xstr_s4     tap4 tap3 VSS sky130_fd_pr__res_high_po w=12 l={step_l}
xstr_s3     tap3 tap2 VSS sky130_fd_pr__res_high_po w=12 l={step_l}
xstr_s2     tap2 tap1 VSS sky130_fd_pr__res_high_po w=12 l={step_l}
xstr_s1     tap1 tap0 VSS sky130_fd_pr__res_high_po w=12 l={step_l}
xstr_bot    tap0 VSS VSS sky130_fd_pr__res_high_po w=1.4 l=15.0

* TAP SELECT, CODE0
* Switches of 1.68 um, so their series resistance stays small against the string's.
xm0_0a_n tap0 code0_n m0_0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_0a_p tap0 CODE0 m0_0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_0b_n tap1 CODE0 m0_0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_0b_p tap1 code0_n m0_0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_1a_n tap2 code0_n m0_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_1a_p tap2 CODE0 m0_1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_1b_n tap3 CODE0 m0_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_1b_p tap3 code0_n m0_1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_2a_n tap4 code0_n m0_2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_2a_p tap4 CODE0 m0_2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_2b_n tap5 CODE0 m0_2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_2b_p tap5 code0_n m0_2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_3a_n tap6 code0_n m0_3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_3a_p tap6 CODE0 m0_3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_3b_n tap7 CODE0 m0_3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_3b_p tap7 code0_n m0_3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_4a_n tap8 code0_n m0_4 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_4a_p tap8 CODE0 m0_4 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_4b_n tap9 CODE0 m0_4 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_4b_p tap9 code0_n m0_4 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_5a_n tap10 code0_n m0_5 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_5a_p tap10 CODE0 m0_5 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_5b_n tap11 CODE0 m0_5 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_5b_p tap11 code0_n m0_5 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_6a_n tap12 code0_n m0_6 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_6a_p tap12 CODE0 m0_6 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_6b_n tap13 CODE0 m0_6 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_6b_p tap13 code0_n m0_6 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_7a_n tap14 code0_n m0_7 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_7a_p tap14 CODE0 m0_7 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_7b_n tap15 CODE0 m0_7 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm0_7b_p tap15 code0_n m0_7 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* TAP SELECT, CODE1
xm1_0a_n m0_0 code1_n m1_0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm1_0a_p m0_0 CODE1 m1_0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm1_0b_n m0_1 CODE1 m1_0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm1_0b_p m0_1 code1_n m1_0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm1_1a_n m0_2 code1_n m1_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm1_1a_p m0_2 CODE1 m1_1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm1_1b_n m0_3 CODE1 m1_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm1_1b_p m0_3 code1_n m1_1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm1_2a_n m0_4 code1_n m1_2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm1_2a_p m0_4 CODE1 m1_2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm1_2b_n m0_5 CODE1 m1_2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm1_2b_p m0_5 code1_n m1_2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm1_3a_n m0_6 code1_n m1_3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm1_3a_p m0_6 CODE1 m1_3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm1_3b_n m0_7 CODE1 m1_3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm1_3b_p m0_7 code1_n m1_3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* TAP SELECT, CODE2
xm2_0a_n m1_0 code2_n m2_0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2_0a_p m1_0 CODE2 m2_0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2_0b_n m1_1 CODE2 m2_0 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2_0b_p m1_1 code2_n m2_0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2_1a_n m1_2 code2_n m2_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2_1a_p m1_2 CODE2 m2_1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2_1b_n m1_3 CODE2 m2_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2_1b_p m1_3 code2_n m2_1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* TAP SELECT, CODE3
xm3_0a_n m2_0 code3_n in_a VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm3_0a_p m2_0 CODE3 in_a VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm3_0b_n m2_1 CODE3 in_a VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm3_0b_p m2_1 code3_n in_a VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Vcm PATH
* Four gates held on, so buffer B sees the same series switches and leakage as A.
xvcm_1n tap0 VDD vcm_1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xvcm_1p tap0 VSS vcm_1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xvcm_2n vcm_1 VDD vcm_2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xvcm_2p vcm_1 VSS vcm_2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xvcm_3n vcm_2 VDD vcm_3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xvcm_3p vcm_2 VSS vcm_3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xvcm_4n vcm_3 VDD in_b VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xvcm_4p vcm_3 VSS in_b VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* BUFFERS
* The input offset is set by area. The pfet pair is 120/0.5 per side in six repeated
* fingers, 1.07 mV sigma for the difference. The nfet loads are 8/2 at a gm/Id of about 8
* against 17 for the pair, which refers their 1.2 mV sigma to 0.6 mV at the input. The
* sink is short for a high second-stage gm, and its width puts x at the level of d at tt,
* so the systematic offset is below 0.1 mV there with the whole tail. Cc is 0.81 pF
* (20 x 20 um), cut from 0.97 pF because at ff_hot_low_vdd_high_rc the first pass was still
* closing in on its level at the loop's own time constant when the word lines closed. Above
* the Rz zero the first stage is loaded by Rz rather than Cc, so the unity-gain frequency
* goes as gm1 Rz gm2 / Cload, and Rz trades the margin at fs_cold against ss_cold_low_rc.
* The 60 uA tail (tt) slews Cc at about 70 mV/ns and brings the tail up
* quickly at ss_cold, so the start from the discharged bus settles within the Bias phase.
* The output stage runs at about 126 uA (tt), so that B can source the close-edge channel
* charge of both buses in the key read and still recover before the access devices turn off.
* A is sized as B so that the two enrollment sides droop alike.
* Out is held at VSS while off, which matches the discharged bus and avoids a kick
* through Cc when the select gates open. x is preset by a follower to about one
* threshold below VDD while off, so the sink conducts from the first nanosecond and
* the bus does not overshoot while the first stage slews Cc. The loads then return
* through a foot switch, because x above the pair's threshold would otherwise
* conduct back through the idle pair into the diode load.
* The feedback runs through a short resistor, where a testbench breaks the loop.

* BUFFER A, Vcm + dV
* bias gates switched from pbias, so A draws nothing outside the enrollment passes
xpa_n   pbias en_a pbias_a VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa_p   pbias en_a_n pbias_a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa_off pbias_a en_a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa_tail a_tail pbias_a VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.25 ad=5.22 as=5.22 pd=36.58 ps=36.58
xa_in1 a_x in_a a_tail a_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa_in2 a_x in_a a_tail a_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa_in3 a_x in_a a_tail a_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa_in4 a_x in_a a_tail a_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa_in5 a_x in_a a_tail a_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa_in6 a_x in_a a_tail a_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa_fb1 a_d fb_a a_tail a_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa_fb2 a_d fb_a a_tail a_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa_fb3 a_d fb_a a_tail a_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa_fb4 a_d fb_a a_tail a_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa_fb5 a_d fb_a a_tail a_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa_fb6 a_d fb_a a_tail a_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa_load_d1 a_d a_d a_foot VSS sky130_fd_pr__nfet_01v8 w=8 l=2.0 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa_load_x1 a_x a_d a_foot VSS sky130_fd_pr__nfet_01v8 w=8 l=2.0 ad=2.32 as=2.32 pd=16.58 ps=16.58
* one foot for both loads, so it adds no offset
xa_foot a_foot en_a VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa_sink out_a a_x VSS VSS sky130_fd_pr__nfet_01v8 w=18.75 l=0.5 ad=5.4375 as=5.4375 pd=38.08 ps=38.08
xa_source out_a pbias_a VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58
xa_cc out_a a_z sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xa_rz a_z a_x VSS sky130_fd_pr__res_high_po w=0.35 l=5.5
xa_rfb out_a fb_a VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xa_preset VDD en_a_n a_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa_outoff out_a en_a_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BUFFER B, Vcm
* Half of B's tail runs only in the enrollment passes. With B on both buses the load doubles,
* and halving gm1 with it holds the phase margin (50 to 63 deg at fs_cold). B then sits
* 0.85 mV above Vcm at tt, the same on both buses.
xb_tail_1 b_tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.25 ad=2.61 as=2.61 pd=18.58 ps=18.58
xb_tail_2 b_tail pbias_a VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.25 ad=2.61 as=2.61 pd=18.58 ps=18.58
xb_in1 b_x in_b b_tail b_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb_in2 b_x in_b b_tail b_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb_in3 b_x in_b b_tail b_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb_in4 b_x in_b b_tail b_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb_in5 b_x in_b b_tail b_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb_in6 b_x in_b b_tail b_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb_fb1 b_d fb_b b_tail b_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb_fb2 b_d fb_b b_tail b_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb_fb3 b_d fb_b b_tail b_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb_fb4 b_d fb_b b_tail b_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb_fb5 b_d fb_b b_tail b_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb_fb6 b_d fb_b b_tail b_tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb_load_d1 b_d b_d b_foot VSS sky130_fd_pr__nfet_01v8 w=8 l=2.0 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb_load_x1 b_x b_d b_foot VSS sky130_fd_pr__nfet_01v8 w=8 l=2.0 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb_foot b_foot enable VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb_sink out_b b_x VSS VSS sky130_fd_pr__nfet_01v8 w=18.75 l=0.5 ad=5.4375 as=5.4375 pd=38.08 ps=38.08
xb_source out_b pbias VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.25 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb_cc out_b b_z sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xb_rz b_z b_x VSS sky130_fd_pr__res_high_po w=0.35 l=5.5
xb_rfb out_b fb_b VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
xb_preset VDD bias_en_n b_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb_outoff out_b bias_en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BUS SELECT
xsel_abl_n   out_a a_bl    BIAS_BL  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsel_abl_p   out_a a_bl_n  BIAS_BL  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsel_ablb_n  out_a a_blb   BIAS_BLB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsel_ablb_p  out_a a_blb_n BIAS_BLB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsel_bbl_n   out_b b_bl    BIAS_BL  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsel_bbl_p   out_b b_bl_n  BIAS_BL  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsel_bblb_n  out_b b_blb   BIAS_BLB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsel_bblb_p  out_b b_blb_n BIAS_BLB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends morkey_bias
