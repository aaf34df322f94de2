Morkey header switch ramp, whole array and one column's share
* CONTROL SOURCES
* Every control is a source with 200 ps edges behind a poly resistor of about 2 kohm.
vsupply vdd_bench 0 {vdd}
vpwr_en pwr_en_src 0 pwl(0 0 30n 0 30.2n {vdd})
vrail_dis rail_dis_src 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
vpass pass_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
vpre_n pre_n_src 0 pwl(0 {vdd} 330n {vdd} 330.2n 0 340n 0 340.2n {vdd} 360n {vdd} 360.2n 0)
vsae sae_src 0 pwl(0 0 350n 0 350.2n {vdd} 360n {vdd} 360.2n 0)
vwl wl_src 0 pwl(0 0 340n 0 340.2n {vdd} 360n {vdd} 360.2n 0)
vbus_dis bus_dis_src 0 {vdd}
xr_pwr_en_a pwr_en_src pwr_en_a 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_pwr_en_c pwr_en_src pwr_en_c 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_rail_dis_a rail_dis_src rail_dis_a 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_rail_dis_c rail_dis_src rail_dis_c 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_pass_a pass_src pass_a 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_pass_c pass_src pass_c 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_pre_n_a pre_n_src pre_n 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_pre_n_c pre_n_src pre_n_c 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_sae_a sae_src sae 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_sae_c sae_src sae_c 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_wl_a wl_src wl0 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_wl_c wl_src wl0_c 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_wl_off 0 wl_off 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_bus_dis bus_dis_src bus_dis 0 sky130_fd_pr__res_high_po w=0.35 l=1

* WHOLE ARRAY
xswitch_a pwr_en_a rail_dis_a rail_a vdd_bench 0 morkey_switch
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off bias_bl bias_blb pass_a rail_a 0 morkey_array
xcolumn_0 bl0 blb0 pre_n sae dout0 vdd_bench 0 morkey_column
xcolumn_1 bl1 blb1 pre_n sae dout1 vdd_bench 0 morkey_column
xcolumn_2 bl2 blb2 pre_n sae dout2 vdd_bench 0 morkey_column
xcolumn_3 bl3 blb3 pre_n sae dout3 vdd_bench 0 morkey_column
xcolumn_4 bl4 blb4 pre_n sae dout4 vdd_bench 0 morkey_column
xcolumn_5 bl5 blb5 pre_n sae dout5 vdd_bench 0 morkey_column
xcolumn_6 bl6 blb6 pre_n sae dout6 vdd_bench 0 morkey_column
xcolumn_7 bl7 blb7 pre_n sae dout7 vdd_bench 0 morkey_column
xcolumn_8 bl8 blb8 pre_n sae dout8 vdd_bench 0 morkey_column
xcolumn_9 bl9 blb9 pre_n sae dout9 vdd_bench 0 morkey_column
xcolumn_10 bl10 blb10 pre_n sae dout10 vdd_bench 0 morkey_column
xcolumn_11 bl11 blb11 pre_n sae dout11 vdd_bench 0 morkey_column
xcolumn_12 bl12 blb12 pre_n sae dout12 vdd_bench 0 morkey_column
xcolumn_13 bl13 blb13 pre_n sae dout13 vdd_bench 0 morkey_column
xcolumn_14 bl14 blb14 pre_n sae dout14 vdd_bench 0 morkey_column
xcolumn_15 bl15 blb15 pre_n sae dout15 vdd_bench 0 morkey_column
cwire_dout0 dout0 0 5f
cwire_dout1 dout1 0 5f
cwire_dout2 dout2 0 5f
cwire_dout3 dout3 0 5f
cwire_dout4 dout4 0 5f
cwire_dout5 dout5 0 5f
cwire_dout6 dout6 0 5f
cwire_dout7 dout7 0 5f
cwire_dout8 dout8 0 5f
cwire_dout9 dout9 0 5f
cwire_dout10 dout10 0 5f
cwire_dout11 dout11 0 5f
cwire_dout12 dout12 0 5f
cwire_dout13 dout13 0 5f
cwire_dout14 dout14 0 5f
cwire_dout15 dout15 0 5f
* bus discharge devices as in the bias generator
xbus_bl bias_bl bus_dis 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbus_blb bias_blb bus_dis 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ONE COLUMN'S SHARE
xswitch_c pwr_en_c rail_dis_c rail_c vdd_bench 0 morkey_switch
xshare_0 bl_c blb_c wl0_c rail_c 0 morkey_bitcell
xshare_1 bl_c blb_c wl_off rail_c 0 morkey_bitcell
xshare_2 bl_c blb_c wl_off rail_c 0 morkey_bitcell
xshare_3 bl_c blb_c wl_off rail_c 0 morkey_bitcell
xshare_4 bl_c blb_c wl_off rail_c 0 morkey_bitcell
xshare_5 bl_c blb_c wl_off rail_c 0 morkey_bitcell
xshare_6 bl_c blb_c wl_off rail_c 0 morkey_bitcell
xshare_7 bl_c blb_c wl_off rail_c 0 morkey_bitcell
xshare_8 bl_c blb_c wl_off rail_c 0 morkey_bitcell
xshare_9 bl_c blb_c wl_off rail_c 0 morkey_bitcell
xshare_10 bl_c blb_c wl_off rail_c 0 morkey_bitcell
xshare_11 bl_c blb_c wl_off rail_c 0 morkey_bitcell
xshare_12 bl_c blb_c wl_off rail_c 0 morkey_bitcell
xshare_13 bl_c blb_c wl_off rail_c 0 morkey_bitcell
xshare_14 bl_c blb_c wl_off rail_c 0 morkey_bitcell
xshare_15 bl_c blb_c wl_off rail_c 0 morkey_bitcell
xpass_c bl_c blb_c bias_bl_c bias_blb_c pass_c 0 morkey_bitline_pass
xcolumn_c bl_c blb_c pre_n_c sae_c dout_c vdd_bench 0 morkey_column
cwire_bl_c bl_c 0 8f
cwire_blb_c blb_c 0 8f
* Rail and node wiring of one column of the extracted array: the rail carries 26.3 fF a column,
* and each node 0.37 fF to the rail, 0.50 fF to VSS, 0.31 fF to its bitline and 1.59 fF to the
* other node of its cell, besides the capacitors of the schematic cell.
cwire_rail_c rail_c 0 26.3f
cwire_q_rail_0 xshare_0.q rail_c 0.37f
cwire_qb_rail_0 xshare_0.qb rail_c 0.37f
cwire_q_vss_0 xshare_0.q 0 0.5f
cwire_qb_vss_0 xshare_0.qb 0 0.5f
cwire_q_bl_0 xshare_0.q bl_c 0.31f
cwire_qb_blb_0 xshare_0.qb blb_c 0.31f
cwire_pair_0 xshare_0.q xshare_0.qb 1.59f
cwire_q_rail_1 xshare_1.q rail_c 0.37f
cwire_qb_rail_1 xshare_1.qb rail_c 0.37f
cwire_q_vss_1 xshare_1.q 0 0.5f
cwire_qb_vss_1 xshare_1.qb 0 0.5f
cwire_q_bl_1 xshare_1.q bl_c 0.31f
cwire_qb_blb_1 xshare_1.qb blb_c 0.31f
cwire_pair_1 xshare_1.q xshare_1.qb 1.59f
cwire_q_rail_2 xshare_2.q rail_c 0.37f
cwire_qb_rail_2 xshare_2.qb rail_c 0.37f
cwire_q_vss_2 xshare_2.q 0 0.5f
cwire_qb_vss_2 xshare_2.qb 0 0.5f
cwire_q_bl_2 xshare_2.q bl_c 0.31f
cwire_qb_blb_2 xshare_2.qb blb_c 0.31f
cwire_pair_2 xshare_2.q xshare_2.qb 1.59f
cwire_q_rail_3 xshare_3.q rail_c 0.37f
cwire_qb_rail_3 xshare_3.qb rail_c 0.37f
cwire_q_vss_3 xshare_3.q 0 0.5f
cwire_qb_vss_3 xshare_3.qb 0 0.5f
cwire_q_bl_3 xshare_3.q bl_c 0.31f
cwire_qb_blb_3 xshare_3.qb blb_c 0.31f
cwire_pair_3 xshare_3.q xshare_3.qb 1.59f
cwire_q_rail_4 xshare_4.q rail_c 0.37f
cwire_qb_rail_4 xshare_4.qb rail_c 0.37f
cwire_q_vss_4 xshare_4.q 0 0.5f
cwire_qb_vss_4 xshare_4.qb 0 0.5f
cwire_q_bl_4 xshare_4.q bl_c 0.31f
cwire_qb_blb_4 xshare_4.qb blb_c 0.31f
cwire_pair_4 xshare_4.q xshare_4.qb 1.59f
cwire_q_rail_5 xshare_5.q rail_c 0.37f
cwire_qb_rail_5 xshare_5.qb rail_c 0.37f
cwire_q_vss_5 xshare_5.q 0 0.5f
cwire_qb_vss_5 xshare_5.qb 0 0.5f
cwire_q_bl_5 xshare_5.q bl_c 0.31f
cwire_qb_blb_5 xshare_5.qb blb_c 0.31f
cwire_pair_5 xshare_5.q xshare_5.qb 1.59f
cwire_q_rail_6 xshare_6.q rail_c 0.37f
cwire_qb_rail_6 xshare_6.qb rail_c 0.37f
cwire_q_vss_6 xshare_6.q 0 0.5f
cwire_qb_vss_6 xshare_6.qb 0 0.5f
cwire_q_bl_6 xshare_6.q bl_c 0.31f
cwire_qb_blb_6 xshare_6.qb blb_c 0.31f
cwire_pair_6 xshare_6.q xshare_6.qb 1.59f
cwire_q_rail_7 xshare_7.q rail_c 0.37f
cwire_qb_rail_7 xshare_7.qb rail_c 0.37f
cwire_q_vss_7 xshare_7.q 0 0.5f
cwire_qb_vss_7 xshare_7.qb 0 0.5f
cwire_q_bl_7 xshare_7.q bl_c 0.31f
cwire_qb_blb_7 xshare_7.qb blb_c 0.31f
cwire_pair_7 xshare_7.q xshare_7.qb 1.59f
cwire_q_rail_8 xshare_8.q rail_c 0.37f
cwire_qb_rail_8 xshare_8.qb rail_c 0.37f
cwire_q_vss_8 xshare_8.q 0 0.5f
cwire_qb_vss_8 xshare_8.qb 0 0.5f
cwire_q_bl_8 xshare_8.q bl_c 0.31f
cwire_qb_blb_8 xshare_8.qb blb_c 0.31f
cwire_pair_8 xshare_8.q xshare_8.qb 1.59f
cwire_q_rail_9 xshare_9.q rail_c 0.37f
cwire_qb_rail_9 xshare_9.qb rail_c 0.37f
cwire_q_vss_9 xshare_9.q 0 0.5f
cwire_qb_vss_9 xshare_9.qb 0 0.5f
cwire_q_bl_9 xshare_9.q bl_c 0.31f
cwire_qb_blb_9 xshare_9.qb blb_c 0.31f
cwire_pair_9 xshare_9.q xshare_9.qb 1.59f
cwire_q_rail_10 xshare_10.q rail_c 0.37f
cwire_qb_rail_10 xshare_10.qb rail_c 0.37f
cwire_q_vss_10 xshare_10.q 0 0.5f
cwire_qb_vss_10 xshare_10.qb 0 0.5f
cwire_q_bl_10 xshare_10.q bl_c 0.31f
cwire_qb_blb_10 xshare_10.qb blb_c 0.31f
cwire_pair_10 xshare_10.q xshare_10.qb 1.59f
cwire_q_rail_11 xshare_11.q rail_c 0.37f
cwire_qb_rail_11 xshare_11.qb rail_c 0.37f
cwire_q_vss_11 xshare_11.q 0 0.5f
cwire_qb_vss_11 xshare_11.qb 0 0.5f
cwire_q_bl_11 xshare_11.q bl_c 0.31f
cwire_qb_blb_11 xshare_11.qb blb_c 0.31f
cwire_pair_11 xshare_11.q xshare_11.qb 1.59f
cwire_q_rail_12 xshare_12.q rail_c 0.37f
cwire_qb_rail_12 xshare_12.qb rail_c 0.37f
cwire_q_vss_12 xshare_12.q 0 0.5f
cwire_qb_vss_12 xshare_12.qb 0 0.5f
cwire_q_bl_12 xshare_12.q bl_c 0.31f
cwire_qb_blb_12 xshare_12.qb blb_c 0.31f
cwire_pair_12 xshare_12.q xshare_12.qb 1.59f
cwire_q_rail_13 xshare_13.q rail_c 0.37f
cwire_qb_rail_13 xshare_13.qb rail_c 0.37f
cwire_q_vss_13 xshare_13.q 0 0.5f
cwire_qb_vss_13 xshare_13.qb 0 0.5f
cwire_q_bl_13 xshare_13.q bl_c 0.31f
cwire_qb_blb_13 xshare_13.qb blb_c 0.31f
cwire_pair_13 xshare_13.q xshare_13.qb 1.59f
cwire_q_rail_14 xshare_14.q rail_c 0.37f
cwire_qb_rail_14 xshare_14.qb rail_c 0.37f
cwire_q_vss_14 xshare_14.q 0 0.5f
cwire_qb_vss_14 xshare_14.qb 0 0.5f
cwire_q_bl_14 xshare_14.q bl_c 0.31f
cwire_qb_blb_14 xshare_14.qb blb_c 0.31f
cwire_pair_14 xshare_14.q xshare_14.qb 1.59f
cwire_q_rail_15 xshare_15.q rail_c 0.37f
cwire_qb_rail_15 xshare_15.qb rail_c 0.37f
cwire_q_vss_15 xshare_15.q 0 0.5f
cwire_qb_vss_15 xshare_15.qb 0 0.5f
cwire_q_bl_15 xshare_15.q bl_c 0.31f
cwire_qb_blb_15 xshare_15.qb blb_c 0.31f
cwire_pair_15 xshare_15.q xshare_15.qb 1.59f
cwire_dout_c dout_c 0 5f
xbus_bl_c bias_bl_c bus_dis 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbus_blb_c bias_blb_c bus_dis 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STORED LEVELS AT WORD-LINE CLOSE
* The cells carry no mismatch in this bench, so each starts from a 20 mV split as the
* Bias phase leaves it (checkerboard) and resolves to a known value during the ramp.
.ic v(xarray.xcell_0_0.q)=0.14 v(xarray.xcell_0_0.qb)=0.12 v(xarray.xcell_0_1.q)=0.12 v(xarray.xcell_0_1.qb)=0.14 v(xarray.xcell_0_2.q)=0.14 v(xarray.xcell_0_2.qb)=0.12 v(xarray.xcell_0_3.q)=0.12 v(xarray.xcell_0_3.qb)=0.14
.ic v(xarray.xcell_0_4.q)=0.14 v(xarray.xcell_0_4.qb)=0.12 v(xarray.xcell_0_5.q)=0.12 v(xarray.xcell_0_5.qb)=0.14 v(xarray.xcell_0_6.q)=0.14 v(xarray.xcell_0_6.qb)=0.12 v(xarray.xcell_0_7.q)=0.12 v(xarray.xcell_0_7.qb)=0.14
.ic v(xarray.xcell_0_8.q)=0.14 v(xarray.xcell_0_8.qb)=0.12 v(xarray.xcell_0_9.q)=0.12 v(xarray.xcell_0_9.qb)=0.14 v(xarray.xcell_0_10.q)=0.14 v(xarray.xcell_0_10.qb)=0.12 v(xarray.xcell_0_11.q)=0.12 v(xarray.xcell_0_11.qb)=0.14
.ic v(xarray.xcell_0_12.q)=0.14 v(xarray.xcell_0_12.qb)=0.12 v(xarray.xcell_0_13.q)=0.12 v(xarray.xcell_0_13.qb)=0.14 v(xarray.xcell_0_14.q)=0.14 v(xarray.xcell_0_14.qb)=0.12 v(xarray.xcell_0_15.q)=0.12 v(xarray.xcell_0_15.qb)=0.14
.ic v(xarray.xcell_1_0.q)=0.12 v(xarray.xcell_1_0.qb)=0.14 v(xarray.xcell_1_1.q)=0.14 v(xarray.xcell_1_1.qb)=0.12 v(xarray.xcell_1_2.q)=0.12 v(xarray.xcell_1_2.qb)=0.14 v(xarray.xcell_1_3.q)=0.14 v(xarray.xcell_1_3.qb)=0.12
.ic v(xarray.xcell_1_4.q)=0.12 v(xarray.xcell_1_4.qb)=0.14 v(xarray.xcell_1_5.q)=0.14 v(xarray.xcell_1_5.qb)=0.12 v(xarray.xcell_1_6.q)=0.12 v(xarray.xcell_1_6.qb)=0.14 v(xarray.xcell_1_7.q)=0.14 v(xarray.xcell_1_7.qb)=0.12
.ic v(xarray.xcell_1_8.q)=0.12 v(xarray.xcell_1_8.qb)=0.14 v(xarray.xcell_1_9.q)=0.14 v(xarray.xcell_1_9.qb)=0.12 v(xarray.xcell_1_10.q)=0.12 v(xarray.xcell_1_10.qb)=0.14 v(xarray.xcell_1_11.q)=0.14 v(xarray.xcell_1_11.qb)=0.12
.ic v(xarray.xcell_1_12.q)=0.12 v(xarray.xcell_1_12.qb)=0.14 v(xarray.xcell_1_13.q)=0.14 v(xarray.xcell_1_13.qb)=0.12 v(xarray.xcell_1_14.q)=0.12 v(xarray.xcell_1_14.qb)=0.14 v(xarray.xcell_1_15.q)=0.14 v(xarray.xcell_1_15.qb)=0.12
.ic v(xarray.xcell_2_0.q)=0.14 v(xarray.xcell_2_0.qb)=0.12 v(xarray.xcell_2_1.q)=0.12 v(xarray.xcell_2_1.qb)=0.14 v(xarray.xcell_2_2.q)=0.14 v(xarray.xcell_2_2.qb)=0.12 v(xarray.xcell_2_3.q)=0.12 v(xarray.xcell_2_3.qb)=0.14
.ic v(xarray.xcell_2_4.q)=0.14 v(xarray.xcell_2_4.qb)=0.12 v(xarray.xcell_2_5.q)=0.12 v(xarray.xcell_2_5.qb)=0.14 v(xarray.xcell_2_6.q)=0.14 v(xarray.xcell_2_6.qb)=0.12 v(xarray.xcell_2_7.q)=0.12 v(xarray.xcell_2_7.qb)=0.14
.ic v(xarray.xcell_2_8.q)=0.14 v(xarray.xcell_2_8.qb)=0.12 v(xarray.xcell_2_9.q)=0.12 v(xarray.xcell_2_9.qb)=0.14 v(xarray.xcell_2_10.q)=0.14 v(xarray.xcell_2_10.qb)=0.12 v(xarray.xcell_2_11.q)=0.12 v(xarray.xcell_2_11.qb)=0.14
.ic v(xarray.xcell_2_12.q)=0.14 v(xarray.xcell_2_12.qb)=0.12 v(xarray.xcell_2_13.q)=0.12 v(xarray.xcell_2_13.qb)=0.14 v(xarray.xcell_2_14.q)=0.14 v(xarray.xcell_2_14.qb)=0.12 v(xarray.xcell_2_15.q)=0.12 v(xarray.xcell_2_15.qb)=0.14
.ic v(xarray.xcell_3_0.q)=0.12 v(xarray.xcell_3_0.qb)=0.14 v(xarray.xcell_3_1.q)=0.14 v(xarray.xcell_3_1.qb)=0.12 v(xarray.xcell_3_2.q)=0.12 v(xarray.xcell_3_2.qb)=0.14 v(xarray.xcell_3_3.q)=0.14 v(xarray.xcell_3_3.qb)=0.12
.ic v(xarray.xcell_3_4.q)=0.12 v(xarray.xcell_3_4.qb)=0.14 v(xarray.xcell_3_5.q)=0.14 v(xarray.xcell_3_5.qb)=0.12 v(xarray.xcell_3_6.q)=0.12 v(xarray.xcell_3_6.qb)=0.14 v(xarray.xcell_3_7.q)=0.14 v(xarray.xcell_3_7.qb)=0.12
.ic v(xarray.xcell_3_8.q)=0.12 v(xarray.xcell_3_8.qb)=0.14 v(xarray.xcell_3_9.q)=0.14 v(xarray.xcell_3_9.qb)=0.12 v(xarray.xcell_3_10.q)=0.12 v(xarray.xcell_3_10.qb)=0.14 v(xarray.xcell_3_11.q)=0.14 v(xarray.xcell_3_11.qb)=0.12
.ic v(xarray.xcell_3_12.q)=0.12 v(xarray.xcell_3_12.qb)=0.14 v(xarray.xcell_3_13.q)=0.14 v(xarray.xcell_3_13.qb)=0.12 v(xarray.xcell_3_14.q)=0.12 v(xarray.xcell_3_14.qb)=0.14 v(xarray.xcell_3_15.q)=0.14 v(xarray.xcell_3_15.qb)=0.12
.ic v(xarray.xcell_4_0.q)=0.14 v(xarray.xcell_4_0.qb)=0.12 v(xarray.xcell_4_1.q)=0.12 v(xarray.xcell_4_1.qb)=0.14 v(xarray.xcell_4_2.q)=0.14 v(xarray.xcell_4_2.qb)=0.12 v(xarray.xcell_4_3.q)=0.12 v(xarray.xcell_4_3.qb)=0.14
.ic v(xarray.xcell_4_4.q)=0.14 v(xarray.xcell_4_4.qb)=0.12 v(xarray.xcell_4_5.q)=0.12 v(xarray.xcell_4_5.qb)=0.14 v(xarray.xcell_4_6.q)=0.14 v(xarray.xcell_4_6.qb)=0.12 v(xarray.xcell_4_7.q)=0.12 v(xarray.xcell_4_7.qb)=0.14
.ic v(xarray.xcell_4_8.q)=0.14 v(xarray.xcell_4_8.qb)=0.12 v(xarray.xcell_4_9.q)=0.12 v(xarray.xcell_4_9.qb)=0.14 v(xarray.xcell_4_10.q)=0.14 v(xarray.xcell_4_10.qb)=0.12 v(xarray.xcell_4_11.q)=0.12 v(xarray.xcell_4_11.qb)=0.14
.ic v(xarray.xcell_4_12.q)=0.14 v(xarray.xcell_4_12.qb)=0.12 v(xarray.xcell_4_13.q)=0.12 v(xarray.xcell_4_13.qb)=0.14 v(xarray.xcell_4_14.q)=0.14 v(xarray.xcell_4_14.qb)=0.12 v(xarray.xcell_4_15.q)=0.12 v(xarray.xcell_4_15.qb)=0.14
.ic v(xarray.xcell_5_0.q)=0.12 v(xarray.xcell_5_0.qb)=0.14 v(xarray.xcell_5_1.q)=0.14 v(xarray.xcell_5_1.qb)=0.12 v(xarray.xcell_5_2.q)=0.12 v(xarray.xcell_5_2.qb)=0.14 v(xarray.xcell_5_3.q)=0.14 v(xarray.xcell_5_3.qb)=0.12
.ic v(xarray.xcell_5_4.q)=0.12 v(xarray.xcell_5_4.qb)=0.14 v(xarray.xcell_5_5.q)=0.14 v(xarray.xcell_5_5.qb)=0.12 v(xarray.xcell_5_6.q)=0.12 v(xarray.xcell_5_6.qb)=0.14 v(xarray.xcell_5_7.q)=0.14 v(xarray.xcell_5_7.qb)=0.12
.ic v(xarray.xcell_5_8.q)=0.12 v(xarray.xcell_5_8.qb)=0.14 v(xarray.xcell_5_9.q)=0.14 v(xarray.xcell_5_9.qb)=0.12 v(xarray.xcell_5_10.q)=0.12 v(xarray.xcell_5_10.qb)=0.14 v(xarray.xcell_5_11.q)=0.14 v(xarray.xcell_5_11.qb)=0.12
.ic v(xarray.xcell_5_12.q)=0.12 v(xarray.xcell_5_12.qb)=0.14 v(xarray.xcell_5_13.q)=0.14 v(xarray.xcell_5_13.qb)=0.12 v(xarray.xcell_5_14.q)=0.12 v(xarray.xcell_5_14.qb)=0.14 v(xarray.xcell_5_15.q)=0.14 v(xarray.xcell_5_15.qb)=0.12
.ic v(xarray.xcell_6_0.q)=0.14 v(xarray.xcell_6_0.qb)=0.12 v(xarray.xcell_6_1.q)=0.12 v(xarray.xcell_6_1.qb)=0.14 v(xarray.xcell_6_2.q)=0.14 v(xarray.xcell_6_2.qb)=0.12 v(xarray.xcell_6_3.q)=0.12 v(xarray.xcell_6_3.qb)=0.14
.ic v(xarray.xcell_6_4.q)=0.14 v(xarray.xcell_6_4.qb)=0.12 v(xarray.xcell_6_5.q)=0.12 v(xarray.xcell_6_5.qb)=0.14 v(xarray.xcell_6_6.q)=0.14 v(xarray.xcell_6_6.qb)=0.12 v(xarray.xcell_6_7.q)=0.12 v(xarray.xcell_6_7.qb)=0.14
.ic v(xarray.xcell_6_8.q)=0.14 v(xarray.xcell_6_8.qb)=0.12 v(xarray.xcell_6_9.q)=0.12 v(xarray.xcell_6_9.qb)=0.14 v(xarray.xcell_6_10.q)=0.14 v(xarray.xcell_6_10.qb)=0.12 v(xarray.xcell_6_11.q)=0.12 v(xarray.xcell_6_11.qb)=0.14
.ic v(xarray.xcell_6_12.q)=0.14 v(xarray.xcell_6_12.qb)=0.12 v(xarray.xcell_6_13.q)=0.12 v(xarray.xcell_6_13.qb)=0.14 v(xarray.xcell_6_14.q)=0.14 v(xarray.xcell_6_14.qb)=0.12 v(xarray.xcell_6_15.q)=0.12 v(xarray.xcell_6_15.qb)=0.14
.ic v(xarray.xcell_7_0.q)=0.12 v(xarray.xcell_7_0.qb)=0.14 v(xarray.xcell_7_1.q)=0.14 v(xarray.xcell_7_1.qb)=0.12 v(xarray.xcell_7_2.q)=0.12 v(xarray.xcell_7_2.qb)=0.14 v(xarray.xcell_7_3.q)=0.14 v(xarray.xcell_7_3.qb)=0.12
.ic v(xarray.xcell_7_4.q)=0.12 v(xarray.xcell_7_4.qb)=0.14 v(xarray.xcell_7_5.q)=0.14 v(xarray.xcell_7_5.qb)=0.12 v(xarray.xcell_7_6.q)=0.12 v(xarray.xcell_7_6.qb)=0.14 v(xarray.xcell_7_7.q)=0.14 v(xarray.xcell_7_7.qb)=0.12
.ic v(xarray.xcell_7_8.q)=0.12 v(xarray.xcell_7_8.qb)=0.14 v(xarray.xcell_7_9.q)=0.14 v(xarray.xcell_7_9.qb)=0.12 v(xarray.xcell_7_10.q)=0.12 v(xarray.xcell_7_10.qb)=0.14 v(xarray.xcell_7_11.q)=0.14 v(xarray.xcell_7_11.qb)=0.12
.ic v(xarray.xcell_7_12.q)=0.12 v(xarray.xcell_7_12.qb)=0.14 v(xarray.xcell_7_13.q)=0.14 v(xarray.xcell_7_13.qb)=0.12 v(xarray.xcell_7_14.q)=0.12 v(xarray.xcell_7_14.qb)=0.14 v(xarray.xcell_7_15.q)=0.14 v(xarray.xcell_7_15.qb)=0.12
.ic v(xarray.xcell_8_0.q)=0.14 v(xarray.xcell_8_0.qb)=0.12 v(xarray.xcell_8_1.q)=0.12 v(xarray.xcell_8_1.qb)=0.14 v(xarray.xcell_8_2.q)=0.14 v(xarray.xcell_8_2.qb)=0.12 v(xarray.xcell_8_3.q)=0.12 v(xarray.xcell_8_3.qb)=0.14
.ic v(xarray.xcell_8_4.q)=0.14 v(xarray.xcell_8_4.qb)=0.12 v(xarray.xcell_8_5.q)=0.12 v(xarray.xcell_8_5.qb)=0.14 v(xarray.xcell_8_6.q)=0.14 v(xarray.xcell_8_6.qb)=0.12 v(xarray.xcell_8_7.q)=0.12 v(xarray.xcell_8_7.qb)=0.14
.ic v(xarray.xcell_8_8.q)=0.14 v(xarray.xcell_8_8.qb)=0.12 v(xarray.xcell_8_9.q)=0.12 v(xarray.xcell_8_9.qb)=0.14 v(xarray.xcell_8_10.q)=0.14 v(xarray.xcell_8_10.qb)=0.12 v(xarray.xcell_8_11.q)=0.12 v(xarray.xcell_8_11.qb)=0.14
.ic v(xarray.xcell_8_12.q)=0.14 v(xarray.xcell_8_12.qb)=0.12 v(xarray.xcell_8_13.q)=0.12 v(xarray.xcell_8_13.qb)=0.14 v(xarray.xcell_8_14.q)=0.14 v(xarray.xcell_8_14.qb)=0.12 v(xarray.xcell_8_15.q)=0.12 v(xarray.xcell_8_15.qb)=0.14
.ic v(xarray.xcell_9_0.q)=0.12 v(xarray.xcell_9_0.qb)=0.14 v(xarray.xcell_9_1.q)=0.14 v(xarray.xcell_9_1.qb)=0.12 v(xarray.xcell_9_2.q)=0.12 v(xarray.xcell_9_2.qb)=0.14 v(xarray.xcell_9_3.q)=0.14 v(xarray.xcell_9_3.qb)=0.12
.ic v(xarray.xcell_9_4.q)=0.12 v(xarray.xcell_9_4.qb)=0.14 v(xarray.xcell_9_5.q)=0.14 v(xarray.xcell_9_5.qb)=0.12 v(xarray.xcell_9_6.q)=0.12 v(xarray.xcell_9_6.qb)=0.14 v(xarray.xcell_9_7.q)=0.14 v(xarray.xcell_9_7.qb)=0.12
.ic v(xarray.xcell_9_8.q)=0.12 v(xarray.xcell_9_8.qb)=0.14 v(xarray.xcell_9_9.q)=0.14 v(xarray.xcell_9_9.qb)=0.12 v(xarray.xcell_9_10.q)=0.12 v(xarray.xcell_9_10.qb)=0.14 v(xarray.xcell_9_11.q)=0.14 v(xarray.xcell_9_11.qb)=0.12
.ic v(xarray.xcell_9_12.q)=0.12 v(xarray.xcell_9_12.qb)=0.14 v(xarray.xcell_9_13.q)=0.14 v(xarray.xcell_9_13.qb)=0.12 v(xarray.xcell_9_14.q)=0.12 v(xarray.xcell_9_14.qb)=0.14 v(xarray.xcell_9_15.q)=0.14 v(xarray.xcell_9_15.qb)=0.12
.ic v(xarray.xcell_10_0.q)=0.14 v(xarray.xcell_10_0.qb)=0.12 v(xarray.xcell_10_1.q)=0.12 v(xarray.xcell_10_1.qb)=0.14 v(xarray.xcell_10_2.q)=0.14 v(xarray.xcell_10_2.qb)=0.12 v(xarray.xcell_10_3.q)=0.12 v(xarray.xcell_10_3.qb)=0.14
.ic v(xarray.xcell_10_4.q)=0.14 v(xarray.xcell_10_4.qb)=0.12 v(xarray.xcell_10_5.q)=0.12 v(xarray.xcell_10_5.qb)=0.14 v(xarray.xcell_10_6.q)=0.14 v(xarray.xcell_10_6.qb)=0.12 v(xarray.xcell_10_7.q)=0.12 v(xarray.xcell_10_7.qb)=0.14
.ic v(xarray.xcell_10_8.q)=0.14 v(xarray.xcell_10_8.qb)=0.12 v(xarray.xcell_10_9.q)=0.12 v(xarray.xcell_10_9.qb)=0.14 v(xarray.xcell_10_10.q)=0.14 v(xarray.xcell_10_10.qb)=0.12 v(xarray.xcell_10_11.q)=0.12 v(xarray.xcell_10_11.qb)=0.14
.ic v(xarray.xcell_10_12.q)=0.14 v(xarray.xcell_10_12.qb)=0.12 v(xarray.xcell_10_13.q)=0.12 v(xarray.xcell_10_13.qb)=0.14 v(xarray.xcell_10_14.q)=0.14 v(xarray.xcell_10_14.qb)=0.12 v(xarray.xcell_10_15.q)=0.12 v(xarray.xcell_10_15.qb)=0.14
.ic v(xarray.xcell_11_0.q)=0.12 v(xarray.xcell_11_0.qb)=0.14 v(xarray.xcell_11_1.q)=0.14 v(xarray.xcell_11_1.qb)=0.12 v(xarray.xcell_11_2.q)=0.12 v(xarray.xcell_11_2.qb)=0.14 v(xarray.xcell_11_3.q)=0.14 v(xarray.xcell_11_3.qb)=0.12
.ic v(xarray.xcell_11_4.q)=0.12 v(xarray.xcell_11_4.qb)=0.14 v(xarray.xcell_11_5.q)=0.14 v(xarray.xcell_11_5.qb)=0.12 v(xarray.xcell_11_6.q)=0.12 v(xarray.xcell_11_6.qb)=0.14 v(xarray.xcell_11_7.q)=0.14 v(xarray.xcell_11_7.qb)=0.12
.ic v(xarray.xcell_11_8.q)=0.12 v(xarray.xcell_11_8.qb)=0.14 v(xarray.xcell_11_9.q)=0.14 v(xarray.xcell_11_9.qb)=0.12 v(xarray.xcell_11_10.q)=0.12 v(xarray.xcell_11_10.qb)=0.14 v(xarray.xcell_11_11.q)=0.14 v(xarray.xcell_11_11.qb)=0.12
.ic v(xarray.xcell_11_12.q)=0.12 v(xarray.xcell_11_12.qb)=0.14 v(xarray.xcell_11_13.q)=0.14 v(xarray.xcell_11_13.qb)=0.12 v(xarray.xcell_11_14.q)=0.12 v(xarray.xcell_11_14.qb)=0.14 v(xarray.xcell_11_15.q)=0.14 v(xarray.xcell_11_15.qb)=0.12
.ic v(xarray.xcell_12_0.q)=0.14 v(xarray.xcell_12_0.qb)=0.12 v(xarray.xcell_12_1.q)=0.12 v(xarray.xcell_12_1.qb)=0.14 v(xarray.xcell_12_2.q)=0.14 v(xarray.xcell_12_2.qb)=0.12 v(xarray.xcell_12_3.q)=0.12 v(xarray.xcell_12_3.qb)=0.14
.ic v(xarray.xcell_12_4.q)=0.14 v(xarray.xcell_12_4.qb)=0.12 v(xarray.xcell_12_5.q)=0.12 v(xarray.xcell_12_5.qb)=0.14 v(xarray.xcell_12_6.q)=0.14 v(xarray.xcell_12_6.qb)=0.12 v(xarray.xcell_12_7.q)=0.12 v(xarray.xcell_12_7.qb)=0.14
.ic v(xarray.xcell_12_8.q)=0.14 v(xarray.xcell_12_8.qb)=0.12 v(xarray.xcell_12_9.q)=0.12 v(xarray.xcell_12_9.qb)=0.14 v(xarray.xcell_12_10.q)=0.14 v(xarray.xcell_12_10.qb)=0.12 v(xarray.xcell_12_11.q)=0.12 v(xarray.xcell_12_11.qb)=0.14
.ic v(xarray.xcell_12_12.q)=0.14 v(xarray.xcell_12_12.qb)=0.12 v(xarray.xcell_12_13.q)=0.12 v(xarray.xcell_12_13.qb)=0.14 v(xarray.xcell_12_14.q)=0.14 v(xarray.xcell_12_14.qb)=0.12 v(xarray.xcell_12_15.q)=0.12 v(xarray.xcell_12_15.qb)=0.14
.ic v(xarray.xcell_13_0.q)=0.12 v(xarray.xcell_13_0.qb)=0.14 v(xarray.xcell_13_1.q)=0.14 v(xarray.xcell_13_1.qb)=0.12 v(xarray.xcell_13_2.q)=0.12 v(xarray.xcell_13_2.qb)=0.14 v(xarray.xcell_13_3.q)=0.14 v(xarray.xcell_13_3.qb)=0.12
.ic v(xarray.xcell_13_4.q)=0.12 v(xarray.xcell_13_4.qb)=0.14 v(xarray.xcell_13_5.q)=0.14 v(xarray.xcell_13_5.qb)=0.12 v(xarray.xcell_13_6.q)=0.12 v(xarray.xcell_13_6.qb)=0.14 v(xarray.xcell_13_7.q)=0.14 v(xarray.xcell_13_7.qb)=0.12
.ic v(xarray.xcell_13_8.q)=0.12 v(xarray.xcell_13_8.qb)=0.14 v(xarray.xcell_13_9.q)=0.14 v(xarray.xcell_13_9.qb)=0.12 v(xarray.xcell_13_10.q)=0.12 v(xarray.xcell_13_10.qb)=0.14 v(xarray.xcell_13_11.q)=0.14 v(xarray.xcell_13_11.qb)=0.12
.ic v(xarray.xcell_13_12.q)=0.12 v(xarray.xcell_13_12.qb)=0.14 v(xarray.xcell_13_13.q)=0.14 v(xarray.xcell_13_13.qb)=0.12 v(xarray.xcell_13_14.q)=0.12 v(xarray.xcell_13_14.qb)=0.14 v(xarray.xcell_13_15.q)=0.14 v(xarray.xcell_13_15.qb)=0.12
.ic v(xarray.xcell_14_0.q)=0.14 v(xarray.xcell_14_0.qb)=0.12 v(xarray.xcell_14_1.q)=0.12 v(xarray.xcell_14_1.qb)=0.14 v(xarray.xcell_14_2.q)=0.14 v(xarray.xcell_14_2.qb)=0.12 v(xarray.xcell_14_3.q)=0.12 v(xarray.xcell_14_3.qb)=0.14
.ic v(xarray.xcell_14_4.q)=0.14 v(xarray.xcell_14_4.qb)=0.12 v(xarray.xcell_14_5.q)=0.12 v(xarray.xcell_14_5.qb)=0.14 v(xarray.xcell_14_6.q)=0.14 v(xarray.xcell_14_6.qb)=0.12 v(xarray.xcell_14_7.q)=0.12 v(xarray.xcell_14_7.qb)=0.14
.ic v(xarray.xcell_14_8.q)=0.14 v(xarray.xcell_14_8.qb)=0.12 v(xarray.xcell_14_9.q)=0.12 v(xarray.xcell_14_9.qb)=0.14 v(xarray.xcell_14_10.q)=0.14 v(xarray.xcell_14_10.qb)=0.12 v(xarray.xcell_14_11.q)=0.12 v(xarray.xcell_14_11.qb)=0.14
.ic v(xarray.xcell_14_12.q)=0.14 v(xarray.xcell_14_12.qb)=0.12 v(xarray.xcell_14_13.q)=0.12 v(xarray.xcell_14_13.qb)=0.14 v(xarray.xcell_14_14.q)=0.14 v(xarray.xcell_14_14.qb)=0.12 v(xarray.xcell_14_15.q)=0.12 v(xarray.xcell_14_15.qb)=0.14
.ic v(xarray.xcell_15_0.q)=0.12 v(xarray.xcell_15_0.qb)=0.14 v(xarray.xcell_15_1.q)=0.14 v(xarray.xcell_15_1.qb)=0.12 v(xarray.xcell_15_2.q)=0.12 v(xarray.xcell_15_2.qb)=0.14 v(xarray.xcell_15_3.q)=0.14 v(xarray.xcell_15_3.qb)=0.12
.ic v(xarray.xcell_15_4.q)=0.12 v(xarray.xcell_15_4.qb)=0.14 v(xarray.xcell_15_5.q)=0.14 v(xarray.xcell_15_5.qb)=0.12 v(xarray.xcell_15_6.q)=0.12 v(xarray.xcell_15_6.qb)=0.14 v(xarray.xcell_15_7.q)=0.14 v(xarray.xcell_15_7.qb)=0.12
.ic v(xarray.xcell_15_8.q)=0.12 v(xarray.xcell_15_8.qb)=0.14 v(xarray.xcell_15_9.q)=0.14 v(xarray.xcell_15_9.qb)=0.12 v(xarray.xcell_15_10.q)=0.12 v(xarray.xcell_15_10.qb)=0.14 v(xarray.xcell_15_11.q)=0.14 v(xarray.xcell_15_11.qb)=0.12
.ic v(xarray.xcell_15_12.q)=0.12 v(xarray.xcell_15_12.qb)=0.14 v(xarray.xcell_15_13.q)=0.14 v(xarray.xcell_15_13.qb)=0.12 v(xarray.xcell_15_14.q)=0.12 v(xarray.xcell_15_14.qb)=0.14 v(xarray.xcell_15_15.q)=0.14 v(xarray.xcell_15_15.qb)=0.12
.ic v(xshare_0.q)=0.14 v(xshare_0.qb)=0.12 v(xshare_1.q)=0.12 v(xshare_1.qb)=0.14 v(xshare_2.q)=0.14 v(xshare_2.qb)=0.12 v(xshare_3.q)=0.12 v(xshare_3.qb)=0.14
.ic v(xshare_4.q)=0.14 v(xshare_4.qb)=0.12 v(xshare_5.q)=0.12 v(xshare_5.qb)=0.14 v(xshare_6.q)=0.14 v(xshare_6.qb)=0.12 v(xshare_7.q)=0.12 v(xshare_7.qb)=0.14
.ic v(xshare_8.q)=0.14 v(xshare_8.qb)=0.12 v(xshare_9.q)=0.12 v(xshare_9.qb)=0.14 v(xshare_10.q)=0.14 v(xshare_10.qb)=0.12 v(xshare_11.q)=0.12 v(xshare_11.qb)=0.14
.ic v(xshare_12.q)=0.14 v(xshare_12.qb)=0.12 v(xshare_13.q)=0.12 v(xshare_13.qb)=0.14 v(xshare_14.q)=0.14 v(xshare_14.qb)=0.12 v(xshare_15.q)=0.12 v(xshare_15.qb)=0.14

.control
set num_threads=1
save v(vdd_bench) v(rail_a) v(rail_c) v(pwr_en_a) v(pwr_en_c) v(bl0) v(blb0) v(bl1) v(blb1) v(dout0) v(dout1) v(sae) v(pre_n) v(wl0) v(xswitch_a.gate) v(xswitch_c.gate) v(xswitch_a.off) v(bl_c) v(blb_c) v(dout_c)
tran 0.5n 370n
let supply = v(vdd_bench)[0]
let level10 = 0.1*supply
let level50 = 0.5*supply
let level90 = 0.9*supply
let level95 = 0.95*supply
meas tran ramp_array trig v(rail_a) val=$&level10 rise=1 targ v(rail_a) val=$&level90 rise=1
meas tran ramp_column trig v(rail_c) val=$&level10 rise=1 targ v(rail_c) val=$&level90 rise=1
meas tran rise95_array trig v(pwr_en_a) val=$&level50 rise=1 targ v(rail_a) val=$&level95 rise=1
meas tran rise95_column trig v(pwr_en_c) val=$&level50 rise=1 targ v(rail_c) val=$&level95 rise=1
meas tran rail_read_min min v(rail_a) from=330n to=360n
let ramp_array_ns = ramp_array*1e9
let ramp_column_ns = ramp_column*1e9
let rise95_ns = rise95_array*1e9
let rise95_column_ns = rise95_column*1e9
let read_droop_pct = 100*(1 - rail_read_min/supply)
let ramp_agreement_pct = 100*abs(ramp_column - ramp_array)/ramp_array
print ramp_array_ns ramp_column_ns rise95_ns rise95_column_ns read_droop_pct ramp_agreement_pct
.endc
.end
