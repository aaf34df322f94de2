.subckt morkey_macro A0 A1 A2 A3 WL_EN WL_ALL PWR_EN RAIL_DIS CODE0 CODE1 CODE2 CODE3
+ BIAS_EN SEL_BL SEL_BLB BUS_DIS WR_BL WR_BLB PASS PRE_N SAE
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD VSS

* The array comes first so that a seed draws the same die whatever the other blocks hold.
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BIAS_BL BIAS_BLB PASS VDDA VSS morkey_array

* PERIPHERY
xdecoder A0 A1 A2 A3 WL_EN WL_ALL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS morkey_decoder
xswitch PWR_EN RAIL_DIS VDDA VDD VSS morkey_switch
xbias CODE0 CODE1 CODE2 CODE3 BIAS_EN SEL_BL SEL_BLB BUS_DIS WR_BL WR_BLB BIAS_BL BIAS_BLB VDD VSS morkey_bias

* COLUMNS
xcolumn0 BL0 BLB0 PRE_N SAE DOUT0 VDD VSS morkey_column
xcolumn1 BL1 BLB1 PRE_N SAE DOUT1 VDD VSS morkey_column
xcolumn2 BL2 BLB2 PRE_N SAE DOUT2 VDD VSS morkey_column
xcolumn3 BL3 BLB3 PRE_N SAE DOUT3 VDD VSS morkey_column
xcolumn4 BL4 BLB4 PRE_N SAE DOUT4 VDD VSS morkey_column
xcolumn5 BL5 BLB5 PRE_N SAE DOUT5 VDD VSS morkey_column
xcolumn6 BL6 BLB6 PRE_N SAE DOUT6 VDD VSS morkey_column
xcolumn7 BL7 BLB7 PRE_N SAE DOUT7 VDD VSS morkey_column
xcolumn8 BL8 BLB8 PRE_N SAE DOUT8 VDD VSS morkey_column
xcolumn9 BL9 BLB9 PRE_N SAE DOUT9 VDD VSS morkey_column
xcolumn10 BL10 BLB10 PRE_N SAE DOUT10 VDD VSS morkey_column
xcolumn11 BL11 BLB11 PRE_N SAE DOUT11 VDD VSS morkey_column
xcolumn12 BL12 BLB12 PRE_N SAE DOUT12 VDD VSS morkey_column
xcolumn13 BL13 BLB13 PRE_N SAE DOUT13 VDD VSS morkey_column
xcolumn14 BL14 BLB14 PRE_N SAE DOUT14 VDD VSS morkey_column
xcolumn15 BL15 BLB15 PRE_N SAE DOUT15 VDD VSS morkey_column
* WIRE LOADS
* Estimated from a floorplan with the decoder left of the array, the pass row and the
* columns below it at the column pitch, the bias generator left of the columns, the switch
* right of the array and the sequencer below. Signal wires take 0.14 fF/um and the buses
* 0.23 fF/um, as the bitlines and buses of the drawn array's extraction. The rail strap is
* 4 um of met2 at 0.14 fF/um from the kit's technology LEF.
* bitlines, 2 um from the array edge to each column
cwire_bl0 BL0 VSS 0.3f
cwire_bl1 BL1 VSS 0.3f
cwire_bl2 BL2 VSS 0.3f
cwire_bl3 BL3 VSS 0.3f
cwire_bl4 BL4 VSS 0.3f
cwire_bl5 BL5 VSS 0.3f
cwire_bl6 BL6 VSS 0.3f
cwire_bl7 BL7 VSS 0.3f
cwire_bl8 BL8 VSS 0.3f
cwire_bl9 BL9 VSS 0.3f
cwire_bl10 BL10 VSS 0.3f
cwire_bl11 BL11 VSS 0.3f
cwire_bl12 BL12 VSS 0.3f
cwire_bl13 BL13 VSS 0.3f
cwire_bl14 BL14 VSS 0.3f
cwire_bl15 BL15 VSS 0.3f
cwire_blb0 BLB0 VSS 0.3f
cwire_blb1 BLB1 VSS 0.3f
cwire_blb2 BLB2 VSS 0.3f
cwire_blb3 BLB3 VSS 0.3f
cwire_blb4 BLB4 VSS 0.3f
cwire_blb5 BLB5 VSS 0.3f
cwire_blb6 BLB6 VSS 0.3f
cwire_blb7 BLB7 VSS 0.3f
cwire_blb8 BLB8 VSS 0.3f
cwire_blb9 BLB9 VSS 0.3f
cwire_blb10 BLB10 VSS 0.3f
cwire_blb11 BLB11 VSS 0.3f
cwire_blb12 BLB12 VSS 0.3f
cwire_blb13 BLB13 VSS 0.3f
cwire_blb14 BLB14 VSS 0.3f
cwire_blb15 BLB15 VSS 0.3f
* word lines, 6 um from each driver to the array edge
cwire_wl0 WL0 VSS 0.8f
cwire_wl1 WL1 VSS 0.8f
cwire_wl2 WL2 VSS 0.8f
cwire_wl3 WL3 VSS 0.8f
cwire_wl4 WL4 VSS 0.8f
cwire_wl5 WL5 VSS 0.8f
cwire_wl6 WL6 VSS 0.8f
cwire_wl7 WL7 VSS 0.8f
cwire_wl8 WL8 VSS 0.8f
cwire_wl9 WL9 VSS 0.8f
cwire_wl10 WL10 VSS 0.8f
cwire_wl11 WL11 VSS 0.8f
cwire_wl12 WL12 VSS 0.8f
cwire_wl13 WL13 VSS 0.8f
cwire_wl14 WL14 VSS 0.8f
cwire_wl15 WL15 VSS 0.8f
* buses, 60 um from the buffers to the pass row
cwire_bias_bl BIAS_BL VSS 14f
cwire_bias_blb BIAS_BLB VSS 14f
* rail, 40 um from the header to the array
cwire_vdda VDDA VSS 5.6f
* controls from the sequencer: across the column row 100 um, to the pass row 80 um,
* to the decoder 70 um, to the switch 100 um, to the bias generator 20 um
cwire_pre_n PRE_N VSS 14f
cwire_sae SAE VSS 14f
cwire_pass PASS VSS 11f
cwire_a0 A0 VSS 10f
cwire_a1 A1 VSS 10f
cwire_a2 A2 VSS 10f
cwire_a3 A3 VSS 10f
cwire_wl_en WL_EN VSS 10f
cwire_wl_all WL_ALL VSS 10f
cwire_pwr_en PWR_EN VSS 14f
cwire_rail_dis RAIL_DIS VSS 14f
cwire_code0 CODE0 VSS 3f
cwire_code1 CODE1 VSS 3f
cwire_code2 CODE2 VSS 3f
cwire_code3 CODE3 VSS 3f
cwire_bias_en BIAS_EN VSS 3f
cwire_sel_bl SEL_BL VSS 3f
cwire_sel_blb SEL_BLB VSS 3f
cwire_bus_dis BUS_DIS VSS 3f
cwire_wr_bl WR_BL VSS 3f
cwire_wr_blb WR_BLB VSS 3f
* outputs, 20 um from each column to the sequencer
cwire_dout0 DOUT0 VSS 3f
cwire_dout1 DOUT1 VSS 3f
cwire_dout2 DOUT2 VSS 3f
cwire_dout3 DOUT3 VSS 3f
cwire_dout4 DOUT4 VSS 3f
cwire_dout5 DOUT5 VSS 3f
cwire_dout6 DOUT6 VSS 3f
cwire_dout7 DOUT7 VSS 3f
cwire_dout8 DOUT8 VSS 3f
cwire_dout9 DOUT9 VSS 3f
cwire_dout10 DOUT10 VSS 3f
cwire_dout11 DOUT11 VSS 3f
cwire_dout12 DOUT12 VSS 3f
cwire_dout13 DOUT13 VSS 3f
cwire_dout14 DOUT14 VSS 3f
cwire_dout15 DOUT15 VSS 3f
.ends morkey_macro
