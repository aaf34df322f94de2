Morkey power-up and 16-row readout energy, one die
* Design deck, not run by signoff. Run it with ngspice -b from a folder of its own under
* build/. The cells need their mismatch to resolve on an unbiased power-up, so the deck
* takes the mismatch section and a fixed seed. Another corner replaces the four lines below.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1
.temp 27
.param vdd=1.8
.option klu

.include ../spice/morkey_bitcell.spice
.include ../spice/morkey_bitline_pass.spice
.include ../spice/morkey_array.spice
.include ../spice/morkey_decoder.spice
.include ../spice/morkey_switch.spice
.include ../spice/morkey_bias.spice
.include ../spice/morkey_column.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* Each block has its own source, so the read energy can be split by block. Their sum is
* the macro supply. The DOUT loads draw from their own source.
vsup_switch vdd_switch 0 {vdd}
vsup_decoder vdd_decoder 0 {vdd}
vsup_bias vdd_bias 0 {vdd}
vsup_column vdd_column 0 {vdd}
vsup_load vdd_load 0 {vdd}

* CONTROL SOURCES
* Phases on a 10 ns clock, Reset from 20 ns, Bias 60, Close 120, Float 150, Ramp 160 and
* the first PRE at 460 ns. Every edge comes 0.3 ns after its clock edge with 0.2 ns rise
* and fall, behind a poly resistor of about 2 kohm. Neither SEL is set (key read). The
* deck stops before Power down.
vwl_all wl_all_src 0 pwl(0 0 20.3n 0 20.5n {vdd} 120.3n {vdd} 120.5n 0)
vpass pass_src 0 pwl(0 {vdd} 150.3n {vdd} 150.5n 0)
vbias_en bias_en_src 0 pwl(0 0 60.3n 0 60.5n {vdd} 160.3n {vdd} 160.5n 0)
vbus_dis bus_dis_src 0 pwl(0 {vdd} 60.3n {vdd} 60.5n 0)
vrail_dis rail_dis_src 0 pwl(0 {vdd} 160.3n {vdd} 160.5n 0)
vpwr_en pwr_en_src 0 pwl(0 0 160.3n 0 160.5n {vdd})
vpre_n pre_n_src 0 pulse({vdd} 0 460.3n 0.2n 0.2n 9.8n 30n 16)
vwl_en wl_en_src 0 pulse(0 {vdd} 470.3n 0.2n 0.2n 19.8n 30n 16)
vsae sae_src 0 pulse(0 {vdd} 480.3n 0.2n 0.2n 9.8n 30n 16)
* A is loaded on the falling clock edge in PRE.
va0 a0_src 0 pulse(0 {vdd} 495.3n 0.2n 0.2n 29.8n 60n 8)
va1 a1_src 0 pulse(0 {vdd} 525.3n 0.2n 0.2n 59.8n 120n 4)
va2 a2_src 0 pulse(0 {vdd} 585.3n 0.2n 0.2n 119.8n 240n 2)
va3 a3_src 0 pulse(0 {vdd} 705.3n 0.2n 0.2n 239.8n 480n 1)
vhigh high_src 0 {vdd}
vlow low_src 0 0
xr_wl_all wl_all_src wl_all 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_pass pass_src pass 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_bias_en bias_en_src bias_en 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_bus_dis bus_dis_src bus_dis 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_rail_dis rail_dis_src rail_dis 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_pwr_en pwr_en_src pwr_en 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_pre_n pre_n_src pre_n 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_wl_en wl_en_src wl_en 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_sae sae_src sae 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_a0 a0_src a0 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_a1 a1_src a1 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_a2 a2_src a2 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_a3 a3_src a3 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_code3 high_src code3 0 sky130_fd_pr__res_high_po w=0.35 l=1
xr_low low_src low 0 sky130_fd_pr__res_high_po w=0.35 l=1

* MACRO
* The array comes first so that the seed draws the same cells as in the macro.
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bias_bl bias_blb pass vdda 0 morkey_array
xdecoder a0 a1 a2 a3 wl_en wl_all wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_decoder 0 morkey_decoder
xswitch pwr_en rail_dis vdda vdd_switch 0 morkey_switch
xbias low low low code3 bias_en low low bus_dis low low bias_bl bias_blb vdd_bias 0 morkey_bias
xcolumn0 bl0 blb0 pre_n sae dout0 vdd_column 0 morkey_column
xcolumn1 bl1 blb1 pre_n sae dout1 vdd_column 0 morkey_column
xcolumn2 bl2 blb2 pre_n sae dout2 vdd_column 0 morkey_column
xcolumn3 bl3 blb3 pre_n sae dout3 vdd_column 0 morkey_column
xcolumn4 bl4 blb4 pre_n sae dout4 vdd_column 0 morkey_column
xcolumn5 bl5 blb5 pre_n sae dout5 vdd_column 0 morkey_column
xcolumn6 bl6 blb6 pre_n sae dout6 vdd_column 0 morkey_column
xcolumn7 bl7 blb7 pre_n sae dout7 vdd_column 0 morkey_column
xcolumn8 bl8 blb8 pre_n sae dout8 vdd_column 0 morkey_column
xcolumn9 bl9 blb9 pre_n sae dout9 vdd_column 0 morkey_column
xcolumn10 bl10 blb10 pre_n sae dout10 vdd_column 0 morkey_column
xcolumn11 bl11 blb11 pre_n sae dout11 vdd_column 0 morkey_column
xcolumn12 bl12 blb12 pre_n sae dout12 vdd_column 0 morkey_column
xcolumn13 bl13 blb13 pre_n sae dout13 vdd_column 0 morkey_column
xcolumn14 bl14 blb14 pre_n sae dout14 vdd_column 0 morkey_column
xcolumn15 bl15 blb15 pre_n sae dout15 vdd_column 0 morkey_column

* DOUT LOADS
* A wire and the sequencer's input buffer on every DOUT.
xload0 dout0 0 0 vdd_load vdd_load in0 sky130_fd_sc_hd__buf_1
xload1 dout1 0 0 vdd_load vdd_load in1 sky130_fd_sc_hd__buf_1
xload2 dout2 0 0 vdd_load vdd_load in2 sky130_fd_sc_hd__buf_1
xload3 dout3 0 0 vdd_load vdd_load in3 sky130_fd_sc_hd__buf_1
xload4 dout4 0 0 vdd_load vdd_load in4 sky130_fd_sc_hd__buf_1
xload5 dout5 0 0 vdd_load vdd_load in5 sky130_fd_sc_hd__buf_1
xload6 dout6 0 0 vdd_load vdd_load in6 sky130_fd_sc_hd__buf_1
xload7 dout7 0 0 vdd_load vdd_load in7 sky130_fd_sc_hd__buf_1
xload8 dout8 0 0 vdd_load vdd_load in8 sky130_fd_sc_hd__buf_1
xload9 dout9 0 0 vdd_load vdd_load in9 sky130_fd_sc_hd__buf_1
xload10 dout10 0 0 vdd_load vdd_load in10 sky130_fd_sc_hd__buf_1
xload11 dout11 0 0 vdd_load vdd_load in11 sky130_fd_sc_hd__buf_1
xload12 dout12 0 0 vdd_load vdd_load in12 sky130_fd_sc_hd__buf_1
xload13 dout13 0 0 vdd_load vdd_load in13 sky130_fd_sc_hd__buf_1
xload14 dout14 0 0 vdd_load vdd_load in14 sky130_fd_sc_hd__buf_1
xload15 dout15 0 0 vdd_load vdd_load in15 sky130_fd_sc_hd__buf_1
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

.control
set num_threads=1
save i(vsup_switch) i(vsup_decoder) i(vsup_bias) i(vsup_column) v(vdd_column) v(vdda) v(sae) v(pre_n)
+ v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15)
+ v(blb0) v(blb1) v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7) v(blb8) v(blb9) v(blb10) v(blb11) v(blb12) v(blb13) v(blb14) v(blb15)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
tran 1n 945n
let supply = v(vdd_column)[0]
let half = 0.5*supply

* ENERGY
* Reset and Bias from 20 ns, the Ramp from 160 ns, the 16 reads from 460 ns until the
* sense amplifiers have reset after the last SAE.
meas tran q_before_switch integ i(vsup_switch) from=20n to=160n
meas tran q_before_decoder integ i(vsup_decoder) from=20n to=160n
meas tran q_before_bias integ i(vsup_bias) from=20n to=160n
meas tran q_before_column integ i(vsup_column) from=20n to=160n
meas tran q_ramp_switch integ i(vsup_switch) from=160n to=460n
meas tran q_ramp_decoder integ i(vsup_decoder) from=160n to=460n
meas tran q_ramp_bias integ i(vsup_bias) from=160n to=460n
meas tran q_ramp_column integ i(vsup_column) from=160n to=460n
meas tran q_read_switch integ i(vsup_switch) from=460n to=942n
meas tran q_read_decoder integ i(vsup_decoder) from=460n to=942n
meas tran q_read_bias integ i(vsup_bias) from=460n to=942n
meas tran q_read_column integ i(vsup_column) from=460n to=942n
let scale = -supply*1e12
let before_ramp_pj = scale*(q_before_switch + q_before_decoder + q_before_bias + q_before_column)
let ramp_pj = scale*(q_ramp_switch + q_ramp_decoder + q_ramp_bias + q_ramp_column)
let read_switch_pj = scale*q_read_switch
let read_decoder_pj = scale*q_read_decoder
let read_bias_pj = scale*q_read_bias
let read_column_pj = scale*q_read_column
let read_pj = read_switch_pj + read_decoder_pj + read_bias_pj + read_column_pj
let total_pj_per_bit = (before_ramp_pj + ramp_pj + read_pj)/256
let switch_read_na = -q_read_switch/482e-9*1e9

* FIRST PRECHARGE AND READS
* The bitlines float near the bias level through the Ramp, and the first PRE must
* bring them to VDD. The split is taken where SAE crosses half the supply. A failed
* meas keeps its old value, so each one starts from -100 and is counted if it stays there.
meas tran sae_first when v(sae)=$&half rise=1
let first_precharge_min = supply
let split_min = 10
let unresolved_reads = 0
let failed_measures = 0
let ones = 0
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bl_pre = -100
  let blb_pre = -100
  meas tran bl_pre find v(bl$column) at=470n
  meas tran blb_pre find v(blb$column) at=470n
  if bl_pre < -10
    let failed_measures = failed_measures + 1
  end
  if blb_pre < -10
    let failed_measures = failed_measures + 1
  end
  if bl_pre < first_precharge_min
    let first_precharge_min = bl_pre
  end
  if blb_pre < first_precharge_min
    let first_precharge_min = blb_pre
  end
end
let row = 0
repeat 16
  let at_sae = sae_first + row*30e-9
  let at_end = 489.5e-9 + row*30e-9
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bl_sae = -100
    let blb_sae = -100
    let dout_end = -100
    meas tran bl_sae find v(bl$column) at=$&at_sae
    meas tran blb_sae find v(blb$column) at=$&at_sae
    meas tran dout_end find v(dout$column) at=$&at_end
    if bl_sae < -10
      let failed_measures = failed_measures + 1
    end
    if blb_sae < -10
      let failed_measures = failed_measures + 1
    end
    if dout_end < -10
      let failed_measures = failed_measures + 1
    end
    let split = abs(bl_sae - blb_sae)
    if split < split_min
      let split_min = split
    end
    if dout_end > 0.1*supply
      if dout_end < 0.9*supply
        let unresolved_reads = unresolved_reads + 1
      end
    end
    if dout_end > half
      let ones = ones + 1
    end
  end
  let row = row + 1
end
meas tran rail_read_min min v(vdda) from=460n to=942n
let first_precharge_pct = 100*first_precharge_min/supply
let split_min_mv = 1000*split_min
let read_droop_pct = 100*(1 - rail_read_min/supply)
print before_ramp_pj ramp_pj read_pj read_column_pj read_decoder_pj read_switch_pj read_bias_pj
print total_pj_per_bit switch_read_na first_precharge_pct split_min_mv unresolved_reads failed_measures ones read_droop_pct
.endc
.end
