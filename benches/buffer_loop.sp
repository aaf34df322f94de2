morkey bias buffer loop gain with the array as load

* Each loop is broken at its feedback resistor by equal and opposite currents at its
* two ends, which act as a series voltage source, so T = -v(out) / v(fb).

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vcode0 code0_s 0 dc 0
vcode1 code1_s 0 dc 0
vcode2 code2_s 0 dc 0
vcode3 code3_s 0 dc {vdd}
vbias_en bias_en_s 0 dc {vdd}
vsel_bl sel_bl_s 0 dc {vdd}
vsel_blb sel_blb_s 0 dc 0
vbus_dis bus_dis_s 0 dc 0
vwr wr_s 0 dc 0
vpass pass_s 0 dc {vdd}
vword wl_s 0 dc {vdd}
rcode0 code0_s code0 500
rcode1 code1_s code1 500
rcode2 code2_s code2 500
rcode3 code3_s code3 500
rbias_en bias_en_s bias_en 500
rsel_bl sel_bl_s sel_bl 500
rsel_blb sel_blb_s sel_blb 500
rbus_dis bus_dis_s bus_dis 500
rwr_bl wr_s wr_bl 500
rwr_blb wr_s wr_blb 500
rpass pass_s pass 500
rwl0 wl_s wl0 500
rwl1 wl_s wl1 500
rwl2 wl_s wl2 500
rwl3 wl_s wl3 500
rwl4 wl_s wl4 500
rwl5 wl_s wl5 500
rwl6 wl_s wl6 500
rwl7 wl_s wl7 500
rwl8 wl_s wl8 500
rwl9 wl_s wl9 500
rwl10 wl_s wl10 500
rwl11 wl_s wl11 500
rwl12 wl_s wl12 500
rwl13 wl_s wl13 500
rwl14 wl_s wl14 500
rwl15 wl_s wl15 500

* Rail held at 0 V through the on-resistance of the rail discharge.
rrail vdda 0 100

* DEVICE UNDER TEST
xbias code0 code1 code2 code3 bias_en sel_bl sel_blb bus_dis wr_bl wr_blb bias_bl bias_blb vdd 0 morkey_bias
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bias_bl bias_blb pass vdda 0 morkey_array

* LOOP PROBES
iprobe_a_fb 0 xbias.fb_a dc 0 ac 1u
iprobe_a_out xbias.out_a 0 dc 0 ac 1u
iprobe_b_fb 0 xbias.fb_b dc 0 ac 1u
iprobe_b_out xbias.out_b 0 dc 0 ac 1u

.control
set num_threads=1

* SUPPLY LEVEL
* alter takes no deck parameters, so the select and code levels come from the supply.
op
let supply = v(vdd)
set supply_v = "$&supply"

* SEL_BL, CODE 8: A on BIAS_BL, B on BIAS_BLB
ac dec 40 10k 2g
let t_a = -v(xbias.out_a)/v(xbias.fb_a)
let t_b = -v(xbias.out_b)/v(xbias.fb_b)
let mag_a = db(t_a)
let mag_b = db(t_b)
let phase_a = 180+cph(t_a)*180/pi
let phase_b = 180+cph(t_b)*180/pi
meas ac unity_a_hz when mag_a=0
meas ac margin_a_deg find phase_a when mag_a=0
meas ac dc_gain_a_db find mag_a at=10k
meas ac unity_b_hz when mag_b=0
meas ac margin_b_deg find phase_b when mag_b=0
meas ac dc_gain_b_db find mag_b at=10k
set keep_a = "$&margin_a_deg"
set keep_b = "$&margin_b_deg"

* NEITHER SELECT: B on both buses
alter vsel_bl dc=0
ac dec 40 10k 2g
let t_b = -v(xbias.out_b)/v(xbias.fb_b)
let mag_b = db(t_b)
let phase_b = 180+cph(t_b)*180/pi
meas ac unity_b_both_hz when mag_b=0
meas ac margin_b_both_deg find phase_b when mag_b=0
set keep_b_both = "$&margin_b_both_deg"

* SEL_BLB, CODE 15: A on BIAS_BLB at the top of its input range
alter vsel_blb dc=$supply_v
alter vcode0 dc=$supply_v
alter vcode1 dc=$supply_v
alter vcode2 dc=$supply_v
ac dec 40 10k 2g
let t_a = -v(xbias.out_a)/v(xbias.fb_a)
let mag_a = db(t_a)
let phase_a = 180+cph(t_a)*180/pi
meas ac unity_a_code15_hz when mag_a=0
meas ac margin_a_code15_deg find phase_a when mag_a=0

* WORST OF EACH BUFFER
let margins_a = vector(2)
let margins_a[0] = $keep_a
let margins_a[1] = margin_a_code15_deg
let margins_b = vector(2)
let margins_b[0] = $keep_b
let margins_b[1] = $keep_b_both
* The unwrapped phase can pass -180 deg and read as a margin near 360, so every margin is
* folded into -180 to 180 deg before the worst is taken.
let margins_a = margins_a - 360*floor((margins_a + 180)/360)
let margins_b = margins_b - 360*floor((margins_b + 180)/360)
let phase_margin_a = vecmin(margins_a)
let phase_margin_b = vecmin(margins_b)
let margins = vector(2)
let margins[0] = phase_margin_a
let margins[1] = phase_margin_b
let phase_margin = vecmin(margins)
echo "phase_margin_a_deg = $&phase_margin_a"
echo "phase_margin_b_deg = $&phase_margin_b"
echo "phase_margin_deg = $&phase_margin"
.endc

.end
