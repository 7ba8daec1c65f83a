power_switch_droop  VDDP droop while 16 sense amplifiers fire
* ------------------------------------------------------------------------
* power_switch_droop.sp  VDDP through the header into a sense burst
* ------------------------------------------------------------------------

.include benches/lib/array_loads.spice

* ---------------------------------------------------------------- supplies
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5

* ---------------------------------------------------------------- switch
vpd  pd_src 0 0
rpd  pd_src pd 100
xsw  pd vdd vddp 0 power_switch

* The rest of the gated domain draws 170 uA on average at 100 MHz, taken
* here as a resistor from VDDP.
rdom vddp 0 7.06k

* ---------------------------------------------------------------- sense enable
* SAE comes from the sense timer as in the core: the replica bitline falls
* through its trip inverter in about 0.2 ns while SAE_EN is high, and SAE
* drives the phase line across the array and each drawn column's part of it
* (benches/lib/array_loads.spice). The first read at 1 ns only sets the
* output latches, which start unresolved. The bitline split then reverses,
* so every Q toggles in the measured read one macro cycle later, at 11 ns.
vrbl rbl_src 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 3.6n 0 3.8n {vdd} 11n {vdd} 11.2n 0 13.6n 0 13.8n {vdd})
rrbl rbl_src rbl 100
crbl rbl 0 16f
vsen sen_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 3.5n {vdd} 3.55n 0 10.5n 0 10.55n {vdd} 13.5n {vdd} 13.55n 0)
xsen sae_en sen_src vddp 0 sg13g2_buf_1
xtimer rbl sae_en sae sae_n vddp 0 sense_timer
cw_sae sae 0 {c_phase_route + 16 * c_sae_column}

* ---------------------------------------------------------------- sense amplifiers
* Each column sees 100 mV of bitline split, with the bitline as 20 fF behind
* 1 kOhm, and drives 10 fF on Q.
vbl  bl_src  0 pwl(0 {vdd}       6n {vdd}       6.05n {vdd - 0.1})
vblb blb_src 0 pwl(0 {vdd - 0.1} 6n {vdd - 0.1} 6.05n {vdd})
rbl0   bl_src  bl0   1k
rblb0  blb_src blb0  1k
cbl0   bl0   0 20f
cblb0  blb0  0 20f
xsa0   bl0  blb0  sae q0  vddp 0 sense_amp
cq0    q0  0 10f

rbl1   bl_src  bl1   1k
rblb1  blb_src blb1  1k
cbl1   bl1   0 20f
cblb1  blb1  0 20f
xsa1   bl1  blb1  sae q1  vddp 0 sense_amp
cq1    q1  0 10f

rbl2   bl_src  bl2   1k
rblb2  blb_src blb2  1k
cbl2   bl2   0 20f
cblb2  blb2  0 20f
xsa2   bl2  blb2  sae q2  vddp 0 sense_amp
cq2    q2  0 10f

rbl3   bl_src  bl3   1k
rblb3  blb_src blb3  1k
cbl3   bl3   0 20f
cblb3  blb3  0 20f
xsa3   bl3  blb3  sae q3  vddp 0 sense_amp
cq3    q3  0 10f

rbl4   bl_src  bl4   1k
rblb4  blb_src blb4  1k
cbl4   bl4   0 20f
cblb4  blb4  0 20f
xsa4   bl4  blb4  sae q4  vddp 0 sense_amp
cq4    q4  0 10f

rbl5   bl_src  bl5   1k
rblb5  blb_src blb5  1k
cbl5   bl5   0 20f
cblb5  blb5  0 20f
xsa5   bl5  blb5  sae q5  vddp 0 sense_amp
cq5    q5  0 10f

rbl6   bl_src  bl6   1k
rblb6  blb_src blb6  1k
cbl6   bl6   0 20f
cblb6  blb6  0 20f
xsa6   bl6  blb6  sae q6  vddp 0 sense_amp
cq6    q6  0 10f

rbl7   bl_src  bl7   1k
rblb7  blb_src blb7  1k
cbl7   bl7   0 20f
cblb7  blb7  0 20f
xsa7   bl7  blb7  sae q7  vddp 0 sense_amp
cq7    q7  0 10f

rbl8   bl_src  bl8   1k
rblb8  blb_src blb8  1k
cbl8   bl8   0 20f
cblb8  blb8  0 20f
xsa8   bl8  blb8  sae q8  vddp 0 sense_amp
cq8    q8  0 10f

rbl9   bl_src  bl9   1k
rblb9  blb_src blb9  1k
cbl9   bl9   0 20f
cblb9  blb9  0 20f
xsa9   bl9  blb9  sae q9  vddp 0 sense_amp
cq9    q9  0 10f

rbl10  bl_src  bl10  1k
rblb10 blb_src blb10 1k
cbl10  bl10  0 20f
cblb10 blb10 0 20f
xsa10  bl10 blb10 sae q10 vddp 0 sense_amp
cq10   q10 0 10f

rbl11  bl_src  bl11  1k
rblb11 blb_src blb11 1k
cbl11  bl11  0 20f
cblb11 blb11 0 20f
xsa11  bl11 blb11 sae q11 vddp 0 sense_amp
cq11   q11 0 10f

rbl12  bl_src  bl12  1k
rblb12 blb_src blb12 1k
cbl12  bl12  0 20f
cblb12 blb12 0 20f
xsa12  bl12 blb12 sae q12 vddp 0 sense_amp
cq12   q12 0 10f

rbl13  bl_src  bl13  1k
rblb13 blb_src blb13 1k
cbl13  bl13  0 20f
cblb13 blb13 0 20f
xsa13  bl13 blb13 sae q13 vddp 0 sense_amp
cq13   q13 0 10f

rbl14  bl_src  bl14  1k
rblb14 blb_src blb14 1k
cbl14  bl14  0 20f
cblb14 blb14 0 20f
xsa14  bl14 blb14 sae q14 vddp 0 sense_amp
cq14   q14 0 10f

rbl15  bl_src  bl15  1k
rblb15 blb_src blb15 1k
cbl15  bl15  0 20f
cblb15 blb15 0 20f
xsa15  bl15 blb15 sae q15 vddp 0 sense_amp
cq15   q15 0 10f

.save v(vdd) v(vddp) v(sae) v(q0)
.tran 10p 16n

.control
run
* The rest level is read 7.4 ns after the first read, when the latches
* have resolved and VDDP has recovered through the header.
meas tran vddp_rest find v(vddp) at=10.9n
meas tran vdd_rest  find v(vdd)  at=10.9n
meas tran vddp_min  min  v(vddp) from=10.9n to=16n
meas tran q0_first  find v(q0)   at=10n
meas tran q0_last   find v(q0)   at=16n
let drop_mv  = (vdd_rest - vddp_rest) * 1e3
let droop_mv = (vddp_rest - vddp_min) * 1e3
echo "dc_drop_mv = $&drop_mv"
echo "vddp_droop_mv = $&droop_mv"
let q0_swing_mv = (q0_first - q0_last) * 1e3
echo "q0_toggle_mv = $&q0_swing_mv"
let points = length(time)
echo "timepoints = $&points"
rusage time
.endc
.end
