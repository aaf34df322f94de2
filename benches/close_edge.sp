morkey word-line close edge and bus hold, whole array

* SUPPLIES
* The bias generator and the decoder have supplies of their own for the energy figure.
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_decoder vdd_decoder 0 {vdd}

* CONTROLS
* Each control changes 0.3 ns after its clock edge with a 0.3 ns edge, behind about 2 kohm.
* A power-up is 2 clocks of power-down, 4 of Reset, 6 of Bias, 3 of Close and 1 of Float,
* with SEL_BL, then SEL_BLB, then neither. The rail stays discharged throughout.
vwl_all wl_all_src 0 pwl(0 0 20.3n 0 20.6n {vdd} 120.3n {vdd} 120.6n 0 180.3n 0 180.6n {vdd} 280.3n {vdd} 280.6n 0 340.3n 0 340.6n {vdd} 440.3n {vdd} 440.6n 0)
vpass pass_src 0 pwl(0 {vdd} 150.3n {vdd} 150.6n 0 160.3n 0 160.6n {vdd} 310.3n {vdd} 310.6n 0 320.3n 0 320.6n {vdd} 470.3n {vdd} 470.6n 0 480.3n 0 480.6n {vdd})
vbus_dis bus_dis_src 0 pwl(0 {vdd} 60.3n {vdd} 60.6n 0 160.3n 0 160.6n {vdd} 220.3n {vdd} 220.6n 0 320.3n 0 320.6n {vdd} 380.3n {vdd} 380.6n 0 480.3n 0 480.6n {vdd})
vbias_en bias_en_src 0 pwl(0 0 60.3n 0 60.6n {vdd} 160.3n {vdd} 160.6n 0 220.3n 0 220.6n {vdd} 320.3n {vdd} 320.6n 0 380.3n 0 380.6n {vdd} 480.3n {vdd} 480.6n 0)
vsel_bl sel_bl_src 0 pwl(0 0 60.3n 0 60.6n {vdd} 160.3n {vdd} 160.6n 0)
vsel_blb sel_blb_src 0 pwl(0 0 220.3n 0 220.6n {vdd} 320.3n {vdd} 320.6n 0)
vhigh high_src 0 {vdd}
vlow low_src 0 0
xr_wl_all wl_all_src wl_all 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_pass pass_src pass 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_bus_dis bus_dis_src bus_dis 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_bias_en bias_en_src bias_en 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_sel_bl sel_bl_src sel_bl 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_sel_blb sel_blb_src sel_blb 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_code3 high_src code3 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_rail_dis high_src rail_dis 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_pre_n high_src pre_n 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_code0 low_src code0 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_code1 low_src code1 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_code2 low_src code2 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_wr_bl low_src wr_bl 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_wr_blb low_src wr_blb 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_pwr_en low_src pwr_en 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_sae low_src sae 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_wl_en low_src wl_en 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_a0 low_src a0 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_a1 low_src a1 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_a2 low_src a2 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_a3 low_src a3 0 sky130_fd_pr__res_high_po w=0.35 l=1

* BLOCKS
xdecoder a0 a1 a2 a3 wl_en wl_all wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_decoder 0 morkey_decoder
xbias code0 code1 code2 code3 bias_en sel_bl sel_blb bus_dis wr_bl wr_blb bias_bl bias_blb vdd_bias 0 morkey_bias
xswitch pwr_en rail_dis vdda vdd 0 morkey_switch
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bias_bl bias_blb pass vdda 0 morkey_array
xcolumn0 bl0 blb0 pre_n sae dout0 vdd 0 morkey_column
xcolumn1 bl1 blb1 pre_n sae dout1 vdd 0 morkey_column
xcolumn2 bl2 blb2 pre_n sae dout2 vdd 0 morkey_column
xcolumn3 bl3 blb3 pre_n sae dout3 vdd 0 morkey_column
xcolumn4 bl4 blb4 pre_n sae dout4 vdd 0 morkey_column
xcolumn5 bl5 blb5 pre_n sae dout5 vdd 0 morkey_column
xcolumn6 bl6 blb6 pre_n sae dout6 vdd 0 morkey_column
xcolumn7 bl7 blb7 pre_n sae dout7 vdd 0 morkey_column
xcolumn8 bl8 blb8 pre_n sae dout8 vdd 0 morkey_column
xcolumn9 bl9 blb9 pre_n sae dout9 vdd 0 morkey_column
xcolumn10 bl10 blb10 pre_n sae dout10 vdd 0 morkey_column
xcolumn11 bl11 blb11 pre_n sae dout11 vdd 0 morkey_column
xcolumn12 bl12 blb12 pre_n sae dout12 vdd 0 morkey_column
xcolumn13 bl13 blb13 pre_n sae dout13 vdd 0 morkey_column
xcolumn14 bl14 blb14 pre_n sae dout14 vdd 0 morkey_column
xcolumn15 bl15 blb15 pre_n sae dout15 vdd 0 morkey_column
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

.tran 1n 480n
.save v(xarray.xcell_0_0.q) v(xarray.xcell_0_0.qb) v(xarray.xcell_0_15.q) v(xarray.xcell_0_15.qb) v(xarray.xcell_15_0.q) v(xarray.xcell_15_0.qb) v(xarray.xcell_15_15.q) v(xarray.xcell_15_15.qb) v(bias_bl) v(bias_blb) v(wl0) v(wl15) i(vdd_bias) i(vdd_decoder)

* SEL BL
.meas tran bus_bl_sel_bl find v(bias_bl) at=120n
.meas tran bus_blb_sel_bl find v(bias_blb) at=120n
.meas tran end_0_0_q_sel_bl find v(xarray.xcell_0_0.q) at=150n
.meas tran min_0_0_q_sel_bl min v(xarray.xcell_0_0.q) from=120n to=160n
.meas tran end_0_0_qb_sel_bl find v(xarray.xcell_0_0.qb) at=150n
.meas tran min_0_0_qb_sel_bl min v(xarray.xcell_0_0.qb) from=120n to=160n
.meas tran end_0_15_q_sel_bl find v(xarray.xcell_0_15.q) at=150n
.meas tran min_0_15_q_sel_bl min v(xarray.xcell_0_15.q) from=120n to=160n
.meas tran end_0_15_qb_sel_bl find v(xarray.xcell_0_15.qb) at=150n
.meas tran min_0_15_qb_sel_bl min v(xarray.xcell_0_15.qb) from=120n to=160n
.meas tran end_15_0_q_sel_bl find v(xarray.xcell_15_0.q) at=150n
.meas tran min_15_0_q_sel_bl min v(xarray.xcell_15_0.q) from=120n to=160n
.meas tran end_15_0_qb_sel_bl find v(xarray.xcell_15_0.qb) at=150n
.meas tran min_15_0_qb_sel_bl min v(xarray.xcell_15_0.qb) from=120n to=160n
.meas tran end_15_15_q_sel_bl find v(xarray.xcell_15_15.q) at=150n
.meas tran min_15_15_q_sel_bl min v(xarray.xcell_15_15.q) from=120n to=160n
.meas tran end_15_15_qb_sel_bl find v(xarray.xcell_15_15.qb) at=150n
.meas tran min_15_15_qb_sel_bl min v(xarray.xcell_15_15.qb) from=120n to=160n
.meas tran fall_wl0_sel_bl trig v(wl0) val={0.9*vdd} fall=1 td=110n targ v(wl0) val={0.1*vdd} fall=1 td=110n
.meas tran fall_wl15_sel_bl trig v(wl15) val={0.9*vdd} fall=1 td=110n targ v(wl15) val={0.1*vdd} fall=1 td=110n
.meas tran cm_sel_bl param='(end_0_0_q_sel_bl + end_0_0_qb_sel_bl + end_0_15_q_sel_bl + end_0_15_qb_sel_bl + end_15_0_q_sel_bl + end_15_0_qb_sel_bl + end_15_15_q_sel_bl + end_15_15_qb_sel_bl)/8'
.meas tran cm_sel_bl_mv param='1000*cm_sel_bl'
.meas tran shift_sel_bl_mv param='1000*(cm_sel_bl-(bus_bl_sel_bl+bus_blb_sel_bl)/2)'
.meas tran node_min_sel_bl param='min(min_0_0_q_sel_bl, min(min_0_0_qb_sel_bl, min(min_0_15_q_sel_bl, min(min_0_15_qb_sel_bl, min(min_15_0_q_sel_bl, min(min_15_0_qb_sel_bl, min(min_15_15_q_sel_bl, min_15_15_qb_sel_bl)))))))'
.meas tran stored_error_sel_bl_mv param='1000*max(abs(end_0_0_q_sel_bl-end_0_0_qb_sel_bl-bus_bl_sel_bl+bus_blb_sel_bl), max(abs(end_0_15_q_sel_bl-end_0_15_qb_sel_bl-bus_bl_sel_bl+bus_blb_sel_bl), max(abs(end_15_0_q_sel_bl-end_15_0_qb_sel_bl-bus_bl_sel_bl+bus_blb_sel_bl), abs(end_15_15_q_sel_bl-end_15_15_qb_sel_bl-bus_bl_sel_bl+bus_blb_sel_bl))))'
.meas tran fall_sel_bl_ns param='1e9*max(fall_wl0_sel_bl, fall_wl15_sel_bl)'

* SEL BLB
.meas tran bus_bl_sel_blb find v(bias_bl) at=280n
.meas tran bus_blb_sel_blb find v(bias_blb) at=280n
.meas tran end_0_0_q_sel_blb find v(xarray.xcell_0_0.q) at=310n
.meas tran min_0_0_q_sel_blb min v(xarray.xcell_0_0.q) from=280n to=320n
.meas tran end_0_0_qb_sel_blb find v(xarray.xcell_0_0.qb) at=310n
.meas tran min_0_0_qb_sel_blb min v(xarray.xcell_0_0.qb) from=280n to=320n
.meas tran end_0_15_q_sel_blb find v(xarray.xcell_0_15.q) at=310n
.meas tran min_0_15_q_sel_blb min v(xarray.xcell_0_15.q) from=280n to=320n
.meas tran end_0_15_qb_sel_blb find v(xarray.xcell_0_15.qb) at=310n
.meas tran min_0_15_qb_sel_blb min v(xarray.xcell_0_15.qb) from=280n to=320n
.meas tran end_15_0_q_sel_blb find v(xarray.xcell_15_0.q) at=310n
.meas tran min_15_0_q_sel_blb min v(xarray.xcell_15_0.q) from=280n to=320n
.meas tran end_15_0_qb_sel_blb find v(xarray.xcell_15_0.qb) at=310n
.meas tran min_15_0_qb_sel_blb min v(xarray.xcell_15_0.qb) from=280n to=320n
.meas tran end_15_15_q_sel_blb find v(xarray.xcell_15_15.q) at=310n
.meas tran min_15_15_q_sel_blb min v(xarray.xcell_15_15.q) from=280n to=320n
.meas tran end_15_15_qb_sel_blb find v(xarray.xcell_15_15.qb) at=310n
.meas tran min_15_15_qb_sel_blb min v(xarray.xcell_15_15.qb) from=280n to=320n
.meas tran fall_wl0_sel_blb trig v(wl0) val={0.9*vdd} fall=1 td=270n targ v(wl0) val={0.1*vdd} fall=1 td=270n
.meas tran fall_wl15_sel_blb trig v(wl15) val={0.9*vdd} fall=1 td=270n targ v(wl15) val={0.1*vdd} fall=1 td=270n
.meas tran cm_sel_blb param='(end_0_0_q_sel_blb + end_0_0_qb_sel_blb + end_0_15_q_sel_blb + end_0_15_qb_sel_blb + end_15_0_q_sel_blb + end_15_0_qb_sel_blb + end_15_15_q_sel_blb + end_15_15_qb_sel_blb)/8'
.meas tran cm_sel_blb_mv param='1000*cm_sel_blb'
.meas tran shift_sel_blb_mv param='1000*(cm_sel_blb-(bus_bl_sel_blb+bus_blb_sel_blb)/2)'
.meas tran node_min_sel_blb param='min(min_0_0_q_sel_blb, min(min_0_0_qb_sel_blb, min(min_0_15_q_sel_blb, min(min_0_15_qb_sel_blb, min(min_15_0_q_sel_blb, min(min_15_0_qb_sel_blb, min(min_15_15_q_sel_blb, min_15_15_qb_sel_blb)))))))'
.meas tran stored_error_sel_blb_mv param='1000*max(abs(end_0_0_q_sel_blb-end_0_0_qb_sel_blb-bus_bl_sel_blb+bus_blb_sel_blb), max(abs(end_0_15_q_sel_blb-end_0_15_qb_sel_blb-bus_bl_sel_blb+bus_blb_sel_blb), max(abs(end_15_0_q_sel_blb-end_15_0_qb_sel_blb-bus_bl_sel_blb+bus_blb_sel_blb), abs(end_15_15_q_sel_blb-end_15_15_qb_sel_blb-bus_bl_sel_blb+bus_blb_sel_blb))))'
.meas tran fall_sel_blb_ns param='1e9*max(fall_wl0_sel_blb, fall_wl15_sel_blb)'

* UNBIASED
.meas tran bus_bl_unbiased find v(bias_bl) at=440n
.meas tran bus_blb_unbiased find v(bias_blb) at=440n
.meas tran end_0_0_q_unbiased find v(xarray.xcell_0_0.q) at=470n
.meas tran min_0_0_q_unbiased min v(xarray.xcell_0_0.q) from=440n to=480n
.meas tran end_0_0_qb_unbiased find v(xarray.xcell_0_0.qb) at=470n
.meas tran min_0_0_qb_unbiased min v(xarray.xcell_0_0.qb) from=440n to=480n
.meas tran end_0_15_q_unbiased find v(xarray.xcell_0_15.q) at=470n
.meas tran min_0_15_q_unbiased min v(xarray.xcell_0_15.q) from=440n to=480n
.meas tran end_0_15_qb_unbiased find v(xarray.xcell_0_15.qb) at=470n
.meas tran min_0_15_qb_unbiased min v(xarray.xcell_0_15.qb) from=440n to=480n
.meas tran end_15_0_q_unbiased find v(xarray.xcell_15_0.q) at=470n
.meas tran min_15_0_q_unbiased min v(xarray.xcell_15_0.q) from=440n to=480n
.meas tran end_15_0_qb_unbiased find v(xarray.xcell_15_0.qb) at=470n
.meas tran min_15_0_qb_unbiased min v(xarray.xcell_15_0.qb) from=440n to=480n
.meas tran end_15_15_q_unbiased find v(xarray.xcell_15_15.q) at=470n
.meas tran min_15_15_q_unbiased min v(xarray.xcell_15_15.q) from=440n to=480n
.meas tran end_15_15_qb_unbiased find v(xarray.xcell_15_15.qb) at=470n
.meas tran min_15_15_qb_unbiased min v(xarray.xcell_15_15.qb) from=440n to=480n
.meas tran fall_wl0_unbiased trig v(wl0) val={0.9*vdd} fall=1 td=430n targ v(wl0) val={0.1*vdd} fall=1 td=430n
.meas tran fall_wl15_unbiased trig v(wl15) val={0.9*vdd} fall=1 td=430n targ v(wl15) val={0.1*vdd} fall=1 td=430n
.meas tran cm_unbiased param='(end_0_0_q_unbiased + end_0_0_qb_unbiased + end_0_15_q_unbiased + end_0_15_qb_unbiased + end_15_0_q_unbiased + end_15_0_qb_unbiased + end_15_15_q_unbiased + end_15_15_qb_unbiased)/8'
.meas tran cm_unbiased_mv param='1000*cm_unbiased'
.meas tran shift_unbiased_mv param='1000*(cm_unbiased-(bus_bl_unbiased+bus_blb_unbiased)/2)'
.meas tran node_min_unbiased param='min(min_0_0_q_unbiased, min(min_0_0_qb_unbiased, min(min_0_15_q_unbiased, min(min_0_15_qb_unbiased, min(min_15_0_q_unbiased, min(min_15_0_qb_unbiased, min(min_15_15_q_unbiased, min_15_15_qb_unbiased)))))))'
.meas tran stored_error_unbiased_mv param='1000*max(abs(end_0_0_q_unbiased-end_0_0_qb_unbiased-bus_bl_unbiased+bus_blb_unbiased), max(abs(end_0_15_q_unbiased-end_0_15_qb_unbiased-bus_bl_unbiased+bus_blb_unbiased), max(abs(end_15_0_q_unbiased-end_15_0_qb_unbiased-bus_bl_unbiased+bus_blb_unbiased), abs(end_15_15_q_unbiased-end_15_15_qb_unbiased-bus_bl_unbiased+bus_blb_unbiased))))'
.meas tran fall_unbiased_ns param='1e9*max(fall_wl0_unbiased, fall_wl15_unbiased)'

* FIGURES
.meas tran node_min_v param='min(node_min_sel_bl, min(node_min_sel_blb, node_min_unbiased))'
.meas tran common_mode_difference_mv param='max(abs(shift_sel_bl_mv-shift_sel_blb_mv), max(abs(shift_sel_bl_mv-shift_unbiased_mv), abs(shift_sel_blb_mv-shift_unbiased_mv)))'
.meas tran stored_error_mv param='max(stored_error_sel_bl_mv, max(stored_error_sel_blb_mv, stored_error_unbiased_mv))'
.meas tran wordline_fall_ns param='max(fall_sel_bl_ns, max(fall_sel_blb_ns, fall_unbiased_ns))'

* KEY-READ ENERGY, RESET TO THE END OF FLOAT
.meas tran charge_bias integ i(vdd_bias) from=340n to=480n
.meas tran charge_decoder integ i(vdd_decoder) from=340n to=480n
.meas tran key_read_energy_pj param='-1e12*vdd*(charge_bias+charge_decoder)'
.meas tran bias_energy_pj param='-1e12*vdd*charge_bias'
.meas tran decoder_energy_pj param='-1e12*vdd*charge_decoder'

.end
