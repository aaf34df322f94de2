Morkey array cell node capacitance with the rail and word lines at 0 V
* NODE BIAS
* Both nodes of a middle cell are held at the 0.13 V that the bitlines leave on them when the
* word lines close. Each node in turn carries the small-signal source while the other is held.
vq xarray.xcell_7_7.q 0 dc 0.13 ac 1
vqb xarray.xcell_7_7.qb 0 dc 0.13 ac 0
vbitline bitline 0 0.13
vrail vdda 0 0
vlow low 0 0

* ARRAY
xarray bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline
+ bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline bitline
+ low low low low low low low low low low low low low low low low
+ low low low vdda 0 morkey_array

.control
ac lin 1 1meg 1meg
let q_ff = -imag(i(vq)) / (2 * pi * 1e6) * 1e15
alter vq acmag=0
alter vqb acmag=1
ac lin 1 1meg 1meg
let qb_ff = -imag(i(vqb)) / (2 * pi * 1e6) * 1e15
let q_ff = ac1.q_ff
let node_capacitance_ff = q_ff
if qb_ff < q_ff
  let node_capacitance_ff = qb_ff
end
let node_imbalance_pct = 100 * (qb_ff - q_ff) / q_ff
print q_ff qb_ff node_capacitance_ff node_imbalance_pct
.endc
.end
