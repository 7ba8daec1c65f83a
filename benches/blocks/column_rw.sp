column_rw  write and read both values in one column
* ------------------------------------------------------------------------
* column_rw.sp  write 1, read, write 0, read on cell 0
* ------------------------------------------------------------------------
.include benches/lib/sources.spice
.include benches/lib/trim.spice
.include cells/wl_generator.spice
.include cells/wl_driver.spice

* ---------------------------------------------------------------- supplies
vsupply   vdd      0 {vdd}
vsupply_p vddp_src 0 {vdd}
rvddp     vddp_src vddp 20
cvddp     vddp     0    2p

* ---------------------------------------------------------------- wordline rail
xbias   ibias bias_source
xtrim   trim0 trim1 trim2 trim_pins
rpd     pd    0 10k
xgen    ibias trim0 trim1 trim2 pd vwl vdd 0 wl_generator

* ---------------------------------------------------------------- wordlines
* Cell 0 is opened in every cycle, the other rows stay closed.
vwl_in  wl_in_src 0 PWL(0 {vdd}
+  3.25n {vdd}  3.30n 0  5.75n 0  5.80n {vdd}
+ 13.25n {vdd} 13.30n 0 14.50n 0 14.55n {vdd}
+ 23.25n {vdd} 23.30n 0 25.75n 0 25.80n {vdd}
+ 33.25n {vdd} 33.30n 0 34.50n 0 34.55n {vdd})
rwl_in  wl_in_src wl_in 500
rwl_off vddp wl_off 500
xdriver0  wl_in  wl0  vwl 0 wl_driver
xdriver1  wl_off wl1  vwl 0 wl_driver
xdriver2  wl_off wl2  vwl 0 wl_driver
xdriver3  wl_off wl3  vwl 0 wl_driver
xdriver4  wl_off wl4  vwl 0 wl_driver
xdriver5  wl_off wl5  vwl 0 wl_driver
xdriver6  wl_off wl6  vwl 0 wl_driver
xdriver7  wl_off wl7  vwl 0 wl_driver
xdriver8  wl_off wl8  vwl 0 wl_driver
xdriver9  wl_off wl9  vwl 0 wl_driver
xdriver10 wl_off wl10 vwl 0 wl_driver
xdriver11 wl_off wl11 vwl 0 wl_driver
xdriver12 wl_off wl12 vwl 0 wl_driver
xdriver13 wl_off wl13 vwl 0 wl_driver
xdriver14 wl_off wl14 vwl 0 wl_driver
xdriver15 wl_off wl15 vwl 0 wl_driver

* ---------------------------------------------------------------- phase lines
* Cycles start at 2, 12, 22 and 32 ns: write 1, read, write 0, read.
vpre_n  pre_n_src 0 PULSE(0 {vdd} 2n 50p 50p 6.2n 10n)
vlatch  latch_src 0 PULSE({vdd} 0 2n 50p 50p 6.2n 10n)
vwden   wden_src  0 PULSE(0 {vdd} 3.25n 50p 50p 3.7n 20n)
vsae    sae_src   0 PULSE(0 {vdd} 14.5n 50p 50p 2.45n 20n)
vdata   d_src     0 PWL(0 {vdd} 20n {vdd} 20.05n 0)
rpre_n  pre_n_src pre_n 500
rlatch  latch_src latch 500
rwden   wden_src  wden  500
rsae    sae_src   sae   500
rdata   d_src     d     500

* ---------------------------------------------------------------- column
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wden latch d q vdd vddp 0 column

* Output pin wire and the next stage
cq      q 0 10f
xload   q_next q vddp 0 sg13g2_inv_1

* The closed rows start in a checkerboard, cell 0 is written by the bench
.ic v(xcol.xcell1.q)=1 v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)=1
.ic v(xcol.xcell3.q)=1 v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)=1
.ic v(xcol.xcell5.q)=1 v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)=1
.ic v(xcol.xcell7.q)=1 v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)=1
.ic v(xcol.xcell9.q)=1 v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)=1
.ic v(xcol.xcell11.q)=1 v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)=1
.ic v(xcol.xcell13.q)=1 v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)=1
.ic v(xcol.xcell15.q)=1 v(xcol.xcell15.qb)=0

.save v(sae) v(wden) v(pre_n) v(q) v(wl0) v(xcol.bl) v(xcol.blb)
+ v(xcol.xsense.left) v(xcol.xsense.right) v(xcol.xcell0.q) v(xcol.xcell0.qb)
.csparam vdd_value = {vdd}

* ---------------------------------------------------------------- measure
.control
tran 5p 42n 0 10p

let count = length(time)
let index = vector(count)
let half = vdd_value/2
let differential = v(xcol.bl) - v(xcol.blb)

* Each time below is the first sample past its start where the flag is set.
* The sense amplifier has resolved once its outputs are half a supply apart.
let flag = (time gt 14n)*(v(sae) gt half)
let i = vecmin(index + count*(flag eq 0))
let t_sae_one = time[$&i]
let differential_one = differential[$&i]
let flag = (time gt 34n)*(v(sae) gt half)
let i = vecmin(index + count*(flag eq 0))
let t_sae_zero = time[$&i]
let differential_zero = differential[$&i]

let flag = (time gt t_sae_one)*((v(xcol.xsense.right) - v(xcol.xsense.left)) gt half)
let i = vecmin(index + count*(flag eq 0))
let resolve_one = time[$&i] - t_sae_one
let flag = (time gt t_sae_zero)*((v(xcol.xsense.left) - v(xcol.xsense.right)) gt half)
let i = vecmin(index + count*(flag eq 0))
let resolve_zero = time[$&i] - t_sae_zero
let flag = (time gt t_sae_zero)*(v(q) lt half)
let i = vecmin(index + count*(flag eq 0))
let q_delay_zero = time[$&i] - t_sae_zero

let flag = (time gt 3n)*(v(wden) gt half)
let i = vecmin(index + count*(flag eq 0))
let t_wden_one = time[$&i]
let flag = (time gt t_wden_one)*(v(xcol.blb) lt 0.05)
let i = vecmin(index + count*(flag eq 0))
let write_one = time[$&i] - t_wden_one
let flag = (time gt 23n)*(v(wden) gt half)
let i = vecmin(index + count*(flag eq 0))
let t_wden_zero = time[$&i]
let flag = (time gt t_wden_zero)*(v(xcol.bl) lt 0.05)
let i = vecmin(index + count*(flag eq 0))
let write_zero = time[$&i] - t_wden_zero

* Restore after each write, the discharged line back within 10 mV of VDD
let flag = (time gt 8n)*(v(pre_n) lt half)
let i = vecmin(index + count*(flag eq 0))
let t_pre_one = time[$&i]
let flag = (time gt t_pre_one)*(v(xcol.blb) gt vdd_value - 0.01)
let i = vecmin(index + count*(flag eq 0))
let restore_one = time[$&i] - t_pre_one
let flag = (time gt 28n)*(v(pre_n) lt half)
let i = vecmin(index + count*(flag eq 0))
let t_pre_zero = time[$&i]
let flag = (time gt t_pre_zero)*(v(xcol.bl) gt vdd_value - 0.01)
let i = vecmin(index + count*(flag eq 0))
let restore_zero = time[$&i] - t_pre_zero

* Q sampled late in each read cycle
let flag = time gt 21n
let i = vecmin(index + count*(flag eq 0))
let q_one = v(q)[$&i]
let flag = time gt 41n
let i = vecmin(index + count*(flag eq 0))
let q_zero = v(q)[$&i]
let read_errors = (q_one lt half) + (q_zero gt half)

let diff_one_mv = 1000*differential_one
let diff_zero_mv = -1000*differential_zero
let resolve_one_ps = 1e12*resolve_one
let resolve_zero_ps = 1e12*resolve_zero
let q_delay_ps = 1e12*q_delay_zero
let write_one_ps = 1e12*write_one
let write_zero_ps = 1e12*write_zero
let restore_one_ps = 1e12*restore_one
let restore_zero_ps = 1e12*restore_zero
echo "read_errors = $&read_errors"
echo "bl_diff_read1_mv = $&diff_one_mv"
echo "bl_diff_read0_mv = $&diff_zero_mv"
echo "sense_resolve1_ps = $&resolve_one_ps"
echo "sense_resolve0_ps = $&resolve_zero_ps"
echo "q_delay0_ps = $&q_delay_ps"
echo "write1_ps = $&write_one_ps"
echo "write0_ps = $&write_zero_ps"
echo "restore1_ps = $&restore_one_ps"
echo "restore0_ps = $&restore_zero_ps"
rusage time
.endc

.end
