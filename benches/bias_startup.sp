morkey bias start-up from power-down into the array

* SUPPLY
vdd vdd 0 {vdd}

* SEQUENCE
* Four power-ups of 2 clocks of power-down, 4 of Reset, 6 of Bias, 3 of Close and 1 of
* Float, with SEL_BL, SEL_BLB, neither, and SEL_BL at code 15. The buffers then stay on for
* 10 more clocks with PASS off, only so that the bench can read their settled levels.
* Controls change 0.3 ns after each clock edge with 0.3 ns edges, behind about 2 kohm.
vwl_all wl_all_src 0 pwl(0 0 20.3n 0 20.6n {vdd} 120.3n {vdd} 120.6n 0 280.3n 0 280.6n {vdd} 380.3n {vdd} 380.6n 0 540.3n 0 540.6n {vdd} 640.3n {vdd} 640.6n 0 800.3n 0 800.6n {vdd} 900.3n {vdd} 900.6n 0)
vpass pass_src 0 pwl(0 {vdd} 150.3n {vdd} 150.6n 0 260.3n 0 260.6n {vdd} 410.3n {vdd} 410.6n 0 520.3n 0 520.6n {vdd} 670.3n {vdd} 670.6n 0 780.3n 0 780.6n {vdd} 930.3n {vdd} 930.6n 0 1040.3n 0 1040.6n {vdd})
vbus_dis bus_dis_src 0 pwl(0 {vdd} 60.3n {vdd} 60.6n 0 260.3n 0 260.6n {vdd} 320.3n {vdd} 320.6n 0 520.3n 0 520.6n {vdd} 580.3n {vdd} 580.6n 0 780.3n 0 780.6n {vdd} 840.3n {vdd} 840.6n 0 1040.3n 0 1040.6n {vdd})
vbias_en bias_en_src 0 pwl(0 0 60.3n 0 60.6n {vdd} 260.3n {vdd} 260.6n 0 320.3n 0 320.6n {vdd} 520.3n {vdd} 520.6n 0 580.3n 0 580.6n {vdd} 780.3n {vdd} 780.6n 0 840.3n 0 840.6n {vdd} 1040.3n {vdd} 1040.6n 0)
vsel_bl sel_bl_src 0 pwl(0 0 60.3n 0 60.6n {vdd} 260.3n {vdd} 260.6n 0 840.3n 0 840.6n {vdd} 1040.3n {vdd} 1040.6n 0)
vsel_blb sel_blb_src 0 pwl(0 0 320.3n 0 320.6n {vdd} 520.3n {vdd} 520.6n 0)
vcode_step code_step_src 0 pwl(0 0 780.3n 0 780.6n {vdd})
vhigh high_src 0 {vdd}
vlow low_src 0 0
xr_wl_all wl_all_src wl_all 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_pass pass_src pass 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_bus_dis bus_dis_src bus_dis 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_bias_en bias_en_src bias_en 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_sel_bl sel_bl_src sel_bl 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_sel_blb sel_blb_src sel_blb 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_code0 code_step_src code0 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_code1 code_step_src code1 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_code2 code_step_src code2 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_code3 high_src code3 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_rail_dis high_src rail_dis 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_wr_bl low_src wr_bl 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_wr_blb low_src wr_blb 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_pwr_en low_src pwr_en 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_wl_en low_src wl_en 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_a0 low_src a0 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_a1 low_src a1 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_a2 low_src a2 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_a3 low_src a3 0 sky130_fd_pr__res_high_po w=0.35 l=1

xdecoder a0 a1 a2 a3 wl_en wl_all wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 morkey_decoder

* Rail held at 0 V by the switch's own discharge device.
xswitch pwr_en rail_dis vdda vdd 0 morkey_switch

* DEVICE UNDER TEST
xbias code0 code1 code2 code3 bias_en sel_bl sel_blb bus_dis wr_bl wr_blb bias_bl bias_blb vdd 0 morkey_bias
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bias_bl bias_blb pass vdda 0 morkey_array

.tran 1n 1040n
.save v(xarray.xcell_0_0.q) v(xarray.xcell_0_0.qb) v(xarray.xcell_0_15.q) v(xarray.xcell_0_15.qb) v(xarray.xcell_15_0.q) v(xarray.xcell_15_0.qb) v(xarray.xcell_15_15.q) v(xarray.xcell_15_15.qb) v(bias_bl) v(bias_blb) i(vdd)

* SEL BL
* bus levels at the close edge and settled, and the cells' stored difference at the end of Close
.meas tran bias_bl_sel_bl find v(bias_bl) at=120n
.meas tran bias_bl_sel_bl_settled find v(bias_bl) at=255n
.meas tran bias_blb_sel_bl find v(bias_blb) at=120n
.meas tran bias_blb_sel_bl_settled find v(bias_blb) at=255n
.meas tran q_0_0_sel_bl find v(xarray.xcell_0_0.q) at=150n
.meas tran qb_0_0_sel_bl find v(xarray.xcell_0_0.qb) at=150n
.meas tran q_0_15_sel_bl find v(xarray.xcell_0_15.q) at=150n
.meas tran qb_0_15_sel_bl find v(xarray.xcell_0_15.qb) at=150n
.meas tran q_15_0_sel_bl find v(xarray.xcell_15_0.q) at=150n
.meas tran qb_15_0_sel_bl find v(xarray.xcell_15_0.qb) at=150n
.meas tran q_15_15_sel_bl find v(xarray.xcell_15_15.q) at=150n
.meas tran qb_15_15_sel_bl find v(xarray.xcell_15_15.qb) at=150n
.meas tran err_sel_bl_mv param='1000*max(abs(bias_bl_sel_bl-bias_bl_sel_bl_settled), abs(bias_blb_sel_bl-bias_blb_sel_bl_settled))'
.meas tran stored_sel_bl_mv param='1000*max(max(abs(q_0_0_sel_bl-qb_0_0_sel_bl-bias_bl_sel_bl_settled+bias_blb_sel_bl_settled), abs(q_0_15_sel_bl-qb_0_15_sel_bl-bias_bl_sel_bl_settled+bias_blb_sel_bl_settled)), max(abs(q_15_0_sel_bl-qb_15_0_sel_bl-bias_bl_sel_bl_settled+bias_blb_sel_bl_settled), abs(q_15_15_sel_bl-qb_15_15_sel_bl-bias_bl_sel_bl_settled+bias_blb_sel_bl_settled)))'

* SEL BLB
* bus levels at the close edge and settled, and the cells' stored difference at the end of Close
.meas tran bias_bl_sel_blb find v(bias_bl) at=380n
.meas tran bias_bl_sel_blb_settled find v(bias_bl) at=515n
.meas tran bias_blb_sel_blb find v(bias_blb) at=380n
.meas tran bias_blb_sel_blb_settled find v(bias_blb) at=515n
.meas tran q_0_0_sel_blb find v(xarray.xcell_0_0.q) at=410n
.meas tran qb_0_0_sel_blb find v(xarray.xcell_0_0.qb) at=410n
.meas tran q_0_15_sel_blb find v(xarray.xcell_0_15.q) at=410n
.meas tran qb_0_15_sel_blb find v(xarray.xcell_0_15.qb) at=410n
.meas tran q_15_0_sel_blb find v(xarray.xcell_15_0.q) at=410n
.meas tran qb_15_0_sel_blb find v(xarray.xcell_15_0.qb) at=410n
.meas tran q_15_15_sel_blb find v(xarray.xcell_15_15.q) at=410n
.meas tran qb_15_15_sel_blb find v(xarray.xcell_15_15.qb) at=410n
.meas tran err_sel_blb_mv param='1000*max(abs(bias_bl_sel_blb-bias_bl_sel_blb_settled), abs(bias_blb_sel_blb-bias_blb_sel_blb_settled))'
.meas tran stored_sel_blb_mv param='1000*max(max(abs(q_0_0_sel_blb-qb_0_0_sel_blb-bias_bl_sel_blb_settled+bias_blb_sel_blb_settled), abs(q_0_15_sel_blb-qb_0_15_sel_blb-bias_bl_sel_blb_settled+bias_blb_sel_blb_settled)), max(abs(q_15_0_sel_blb-qb_15_0_sel_blb-bias_bl_sel_blb_settled+bias_blb_sel_blb_settled), abs(q_15_15_sel_blb-qb_15_15_sel_blb-bias_bl_sel_blb_settled+bias_blb_sel_blb_settled)))'

* UNBIASED
* bus levels at the close edge and settled, and the cells' stored difference at the end of Close
.meas tran bias_bl_unbiased find v(bias_bl) at=640n
.meas tran bias_bl_unbiased_settled find v(bias_bl) at=775n
.meas tran bias_blb_unbiased find v(bias_blb) at=640n
.meas tran bias_blb_unbiased_settled find v(bias_blb) at=775n
.meas tran q_0_0_unbiased find v(xarray.xcell_0_0.q) at=670n
.meas tran qb_0_0_unbiased find v(xarray.xcell_0_0.qb) at=670n
.meas tran q_0_15_unbiased find v(xarray.xcell_0_15.q) at=670n
.meas tran qb_0_15_unbiased find v(xarray.xcell_0_15.qb) at=670n
.meas tran q_15_0_unbiased find v(xarray.xcell_15_0.q) at=670n
.meas tran qb_15_0_unbiased find v(xarray.xcell_15_0.qb) at=670n
.meas tran q_15_15_unbiased find v(xarray.xcell_15_15.q) at=670n
.meas tran qb_15_15_unbiased find v(xarray.xcell_15_15.qb) at=670n
.meas tran err_unbiased_mv param='1000*max(abs(bias_bl_unbiased-bias_bl_unbiased_settled), abs(bias_blb_unbiased-bias_blb_unbiased_settled))'
.meas tran stored_unbiased_mv param='1000*max(max(abs(q_0_0_unbiased-qb_0_0_unbiased-bias_bl_unbiased_settled+bias_blb_unbiased_settled), abs(q_0_15_unbiased-qb_0_15_unbiased-bias_bl_unbiased_settled+bias_blb_unbiased_settled)), max(abs(q_15_0_unbiased-qb_15_0_unbiased-bias_bl_unbiased_settled+bias_blb_unbiased_settled), abs(q_15_15_unbiased-qb_15_15_unbiased-bias_bl_unbiased_settled+bias_blb_unbiased_settled)))'

* CODE15
* bus levels at the close edge and settled, and the cells' stored difference at the end of Close
.meas tran bias_bl_code15 find v(bias_bl) at=900n
.meas tran bias_bl_code15_settled find v(bias_bl) at=1035n
.meas tran bias_blb_code15 find v(bias_blb) at=900n
.meas tran bias_blb_code15_settled find v(bias_blb) at=1035n
.meas tran q_0_0_code15 find v(xarray.xcell_0_0.q) at=930n
.meas tran qb_0_0_code15 find v(xarray.xcell_0_0.qb) at=930n
.meas tran q_0_15_code15 find v(xarray.xcell_0_15.q) at=930n
.meas tran qb_0_15_code15 find v(xarray.xcell_0_15.qb) at=930n
.meas tran q_15_0_code15 find v(xarray.xcell_15_0.q) at=930n
.meas tran qb_15_0_code15 find v(xarray.xcell_15_0.qb) at=930n
.meas tran q_15_15_code15 find v(xarray.xcell_15_15.q) at=930n
.meas tran qb_15_15_code15 find v(xarray.xcell_15_15.qb) at=930n
.meas tran err_code15_mv param='1000*max(abs(bias_bl_code15-bias_bl_code15_settled), abs(bias_blb_code15-bias_blb_code15_settled))'
.meas tran stored_code15_mv param='1000*max(max(abs(q_0_0_code15-qb_0_0_code15-bias_bl_code15_settled+bias_blb_code15_settled), abs(q_0_15_code15-qb_0_15_code15-bias_bl_code15_settled+bias_blb_code15_settled)), max(abs(q_15_0_code15-qb_15_0_code15-bias_bl_code15_settled+bias_blb_code15_settled), abs(q_15_15_code15-qb_15_15_code15-bias_bl_code15_settled+bias_blb_code15_settled)))'

* ERRORS
* error_mv is the bitline bias error at word-line close. stored_error_mv is how far the cells'
* stored difference stands from the settled bus difference, which the layout of the drawn
* array adds to.
.meas tran error_mv param='max(err_sel_bl_mv, max(err_sel_blb_mv, max(err_unbiased_mv, err_code15_mv)))'
.meas tran stored_error_mv param='max(stored_sel_bl_mv, max(stored_sel_blb_mv, max(stored_unbiased_mv, stored_code15_mv)))'

* COLUMN PARITY
* Each corner cell's stored difference against the settled bus difference, in the unbiased
* pass and as the mean of the two enrollment passes, where the part that scales with dV and
* changes sign between the passes drops out. Column 0 is even and column 15 odd.
.meas tran unbiased_0_0_mv param='1000*(q_0_0_unbiased-qb_0_0_unbiased-bias_bl_unbiased_settled+bias_blb_unbiased_settled)'
.meas tran centre_0_0_mv param='500*(q_0_0_sel_bl-qb_0_0_sel_bl-bias_bl_sel_bl_settled+bias_blb_sel_bl_settled+q_0_0_sel_blb-qb_0_0_sel_blb-bias_bl_sel_blb_settled+bias_blb_sel_blb_settled)'
.meas tran unbiased_15_0_mv param='1000*(q_15_0_unbiased-qb_15_0_unbiased-bias_bl_unbiased_settled+bias_blb_unbiased_settled)'
.meas tran centre_15_0_mv param='500*(q_15_0_sel_bl-qb_15_0_sel_bl-bias_bl_sel_bl_settled+bias_blb_sel_bl_settled+q_15_0_sel_blb-qb_15_0_sel_blb-bias_bl_sel_blb_settled+bias_blb_sel_blb_settled)'
.meas tran unbiased_0_15_mv param='1000*(q_0_15_unbiased-qb_0_15_unbiased-bias_bl_unbiased_settled+bias_blb_unbiased_settled)'
.meas tran centre_0_15_mv param='500*(q_0_15_sel_bl-qb_0_15_sel_bl-bias_bl_sel_bl_settled+bias_blb_sel_bl_settled+q_0_15_sel_blb-qb_0_15_sel_blb-bias_bl_sel_blb_settled+bias_blb_sel_blb_settled)'
.meas tran unbiased_15_15_mv param='1000*(q_15_15_unbiased-qb_15_15_unbiased-bias_bl_unbiased_settled+bias_blb_unbiased_settled)'
.meas tran centre_15_15_mv param='500*(q_15_15_sel_bl-qb_15_15_sel_bl-bias_bl_sel_bl_settled+bias_blb_sel_bl_settled+q_15_15_sel_blb-qb_15_15_sel_blb-bias_bl_sel_blb_settled+bias_blb_sel_blb_settled)'
.meas tran stored_even_mv param='max(max(abs(unbiased_0_0_mv), abs(unbiased_15_0_mv)), max(abs(centre_0_0_mv), abs(centre_15_0_mv)))'
.meas tran stored_odd_mv param='max(max(abs(unbiased_0_15_mv), abs(unbiased_15_15_mv)), max(abs(centre_0_15_mv), abs(centre_15_15_mv)))'
.meas tran stored_parity_error_mv param='max(stored_even_mv, stored_odd_mv)'

* SUPPLY CURRENT
.meas tran bias_supply avg i(vdd) from=100n to=115n
.meas tran key_read_supply avg i(vdd) from=620n to=635n
.meas tran off_supply avg i(vdd) from=270n to=275n
.meas tran bias_supply_ua param='-1e6*bias_supply'
.meas tran key_read_supply_ua param='-1e6*key_read_supply'
.meas tran off_supply_na param='-1e9*off_supply'

.end
