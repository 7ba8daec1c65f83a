decoder_wordline  row decoder opening word 5 into 16 cells a row
* ------------------------------------------------------------------------
* decoder_wordline.sp  wordline rise and unselected rows on the real rail
* ------------------------------------------------------------------------
.include benches/lib/sources.spice
.include benches/lib/trim.spice
.include benches/lib/array_loads.spice

* ---------------------------------------------------------------- supplies
vsupply   vdd_src  0 {vdd}
rsupply   vdd_src  vdd 0.5
vsupply_p vddp_src 0 {vdd}
rvddp     vddp_src vddp 0.5
.csparam half = {vdd/2}

* ---------------------------------------------------------------- wordline rail
xbias ibias bias_source
xtrim trim0 trim1 trim2 trim_pins
rpd   pd 0 10k
xgen  ibias trim0 trim1 trim2 pd vwl vdd 0 wl_generator

* ---------------------------------------------------------------- phase lines
* LATCH and WLEN_N come through the kit buffers that drive them in the core.
* LATCH closes at 0.4 ns, the pins then move from word 5 to word 10, which
* the latch must hold off, and WLEN_N is low for one step from 1.5 ns.
vlatch latch_src 0 pwl(0 {vdd} 0.4n {vdd} 0.45n 0)
vwlen  wlen_src  0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 2.75n 0 2.8n {vdd})
rlatch latch_src latch_in 100
rwlen  wlen_src  wlen_in  100
xbuf_latch latch  latch_in vddp 0 sg13g2_buf_4
xbuf_wlen  wlen_n wlen_in  vddp 0 sg13g2_buf_2

va0 a0_src 0 pwl(0 {vdd} 0.8n {vdd} 0.85n 0)
va1 a1_src 0 pwl(0 0     0.8n 0     0.85n {vdd})
va2 a2_src 0 pwl(0 {vdd} 0.8n {vdd} 0.85n 0)
va3 a3_src 0 pwl(0 0     0.8n 0     0.85n {vdd})
ra0 a0_src a0 100
ra1 a1_src a1 100
ra2 a2_src a2 100
ra3 a3_src a3 100

* ---------------------------------------------------------------- decoder
* The read flag is held off, so the replica row stays closed on its load.
xdec a0 a1 a2 a3 latch wlen_n vddp
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl vwl vddp 0 row_decoder
cw_rwl rwl 0 {c_rwl_route + c_rwl_replica}

* ---------------------------------------------------------------- wordline loads
* Every row carries the wiring of sixteen drawn columns
* (benches/lib/array_loads.spice). Word 5 opens, word 10 is
* the word on the pins while the latch holds, and words 1 and 4 share a
* predecoded line with word 5. These four carry their 16 cells, which
* start with q low, so word 5 opens conducting access devices as in a
* read. The other rows carry wire only, which leaves them more exposed to
* coupling and keeps the operating point affordable. Bitlines sit
* precharged at VDD.
cw_wl0  wl0  0 {16 * c_wl_edge}
cw_wl1  wl1  0 {16 * c_wl_inner}
cw_wl2  wl2  0 {16 * c_wl_inner}
cw_wl3  wl3  0 {16 * c_wl_inner}
cw_wl4  wl4  0 {16 * c_wl_inner}
cw_wl5  wl5  0 {16 * c_wl_inner}
cw_wl6  wl6  0 {16 * c_wl_inner}
cw_wl7  wl7  0 {16 * c_wl_inner}
cw_wl8  wl8  0 {16 * c_wl_inner}
cw_wl9  wl9  0 {16 * c_wl_inner}
cw_wl10 wl10 0 {16 * c_wl_inner}
cw_wl11 wl11 0 {16 * c_wl_inner}
cw_wl12 wl12 0 {16 * c_wl_inner}
cw_wl13 wl13 0 {16 * c_wl_inner}
cw_wl14 wl14 0 {16 * c_wl_inner}
cw_wl15 wl15 0 {16 * c_wl_edge}

xw1_c0  vdd vdd wl1  vdd 0 bitcell
xw1_c1  vdd vdd wl1  vdd 0 bitcell
xw1_c2  vdd vdd wl1  vdd 0 bitcell
xw1_c3  vdd vdd wl1  vdd 0 bitcell
xw1_c4  vdd vdd wl1  vdd 0 bitcell
xw1_c5  vdd vdd wl1  vdd 0 bitcell
xw1_c6  vdd vdd wl1  vdd 0 bitcell
xw1_c7  vdd vdd wl1  vdd 0 bitcell
xw1_c8  vdd vdd wl1  vdd 0 bitcell
xw1_c9  vdd vdd wl1  vdd 0 bitcell
xw1_c10 vdd vdd wl1  vdd 0 bitcell
xw1_c11 vdd vdd wl1  vdd 0 bitcell
xw1_c12 vdd vdd wl1  vdd 0 bitcell
xw1_c13 vdd vdd wl1  vdd 0 bitcell
xw1_c14 vdd vdd wl1  vdd 0 bitcell
xw1_c15 vdd vdd wl1  vdd 0 bitcell

xw4_c0  vdd vdd wl4  vdd 0 bitcell
xw4_c1  vdd vdd wl4  vdd 0 bitcell
xw4_c2  vdd vdd wl4  vdd 0 bitcell
xw4_c3  vdd vdd wl4  vdd 0 bitcell
xw4_c4  vdd vdd wl4  vdd 0 bitcell
xw4_c5  vdd vdd wl4  vdd 0 bitcell
xw4_c6  vdd vdd wl4  vdd 0 bitcell
xw4_c7  vdd vdd wl4  vdd 0 bitcell
xw4_c8  vdd vdd wl4  vdd 0 bitcell
xw4_c9  vdd vdd wl4  vdd 0 bitcell
xw4_c10 vdd vdd wl4  vdd 0 bitcell
xw4_c11 vdd vdd wl4  vdd 0 bitcell
xw4_c12 vdd vdd wl4  vdd 0 bitcell
xw4_c13 vdd vdd wl4  vdd 0 bitcell
xw4_c14 vdd vdd wl4  vdd 0 bitcell
xw4_c15 vdd vdd wl4  vdd 0 bitcell

xw5_c0  vdd vdd wl5  vdd 0 bitcell
xw5_c1  vdd vdd wl5  vdd 0 bitcell
xw5_c2  vdd vdd wl5  vdd 0 bitcell
xw5_c3  vdd vdd wl5  vdd 0 bitcell
xw5_c4  vdd vdd wl5  vdd 0 bitcell
xw5_c5  vdd vdd wl5  vdd 0 bitcell
xw5_c6  vdd vdd wl5  vdd 0 bitcell
xw5_c7  vdd vdd wl5  vdd 0 bitcell
xw5_c8  vdd vdd wl5  vdd 0 bitcell
xw5_c9  vdd vdd wl5  vdd 0 bitcell
xw5_c10 vdd vdd wl5  vdd 0 bitcell
xw5_c11 vdd vdd wl5  vdd 0 bitcell
xw5_c12 vdd vdd wl5  vdd 0 bitcell
xw5_c13 vdd vdd wl5  vdd 0 bitcell
xw5_c14 vdd vdd wl5  vdd 0 bitcell
xw5_c15 vdd vdd wl5  vdd 0 bitcell

xw10_c0  vdd vdd wl10 vdd 0 bitcell
xw10_c1  vdd vdd wl10 vdd 0 bitcell
xw10_c2  vdd vdd wl10 vdd 0 bitcell
xw10_c3  vdd vdd wl10 vdd 0 bitcell
xw10_c4  vdd vdd wl10 vdd 0 bitcell
xw10_c5  vdd vdd wl10 vdd 0 bitcell
xw10_c6  vdd vdd wl10 vdd 0 bitcell
xw10_c7  vdd vdd wl10 vdd 0 bitcell
xw10_c8  vdd vdd wl10 vdd 0 bitcell
xw10_c9  vdd vdd wl10 vdd 0 bitcell
xw10_c10 vdd vdd wl10 vdd 0 bitcell
xw10_c11 vdd vdd wl10 vdd 0 bitcell
xw10_c12 vdd vdd wl10 vdd 0 bitcell
xw10_c13 vdd vdd wl10 vdd 0 bitcell
xw10_c14 vdd vdd wl10 vdd 0 bitcell
xw10_c15 vdd vdd wl10 vdd 0 bitcell

.ic v(xw1_c0.q)=0 v(xw1_c1.q)=0 v(xw1_c2.q)=0 v(xw1_c3.q)=0 v(xw1_c4.q)=0 v(xw1_c5.q)=0 v(xw1_c6.q)=0 v(xw1_c7.q)=0
+   v(xw1_c8.q)=0 v(xw1_c9.q)=0 v(xw1_c10.q)=0 v(xw1_c11.q)=0 v(xw1_c12.q)=0 v(xw1_c13.q)=0 v(xw1_c14.q)=0 v(xw1_c15.q)=0
.ic v(xw4_c0.q)=0 v(xw4_c1.q)=0 v(xw4_c2.q)=0 v(xw4_c3.q)=0 v(xw4_c4.q)=0 v(xw4_c5.q)=0 v(xw4_c6.q)=0 v(xw4_c7.q)=0
+   v(xw4_c8.q)=0 v(xw4_c9.q)=0 v(xw4_c10.q)=0 v(xw4_c11.q)=0 v(xw4_c12.q)=0 v(xw4_c13.q)=0 v(xw4_c14.q)=0 v(xw4_c15.q)=0
.ic v(xw5_c0.q)=0 v(xw5_c1.q)=0 v(xw5_c2.q)=0 v(xw5_c3.q)=0 v(xw5_c4.q)=0 v(xw5_c5.q)=0 v(xw5_c6.q)=0 v(xw5_c7.q)=0
+   v(xw5_c8.q)=0 v(xw5_c9.q)=0 v(xw5_c10.q)=0 v(xw5_c11.q)=0 v(xw5_c12.q)=0 v(xw5_c13.q)=0 v(xw5_c14.q)=0 v(xw5_c15.q)=0
.ic v(xw10_c0.q)=0 v(xw10_c1.q)=0 v(xw10_c2.q)=0 v(xw10_c3.q)=0 v(xw10_c4.q)=0 v(xw10_c5.q)=0 v(xw10_c6.q)=0 v(xw10_c7.q)=0
+   v(xw10_c8.q)=0 v(xw10_c9.q)=0 v(xw10_c10.q)=0 v(xw10_c11.q)=0 v(xw10_c12.q)=0 v(xw10_c13.q)=0 v(xw10_c14.q)=0 v(xw10_c15.q)=0

.save v(vwl) v(wlen_n) v(latch)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.tran 10p 3.6n

.control
run

* ---------------------------------------------------------------- selected row
meas tran vwl_level find v(vwl) at=1.45n
let lo = 0.1 * vwl_level
let hi = 0.9 * vwl_level
let mid = 0.5 * vwl_level
meas tran t_wlen when v(wlen_n)=$&half fall=1 td=1.4n
meas tran t_lo when v(wl5)=$&lo rise=1 td=1.4n
meas tran t_hi when v(wl5)=$&hi rise=1 td=1.4n
meas tran t_mid when v(wl5)=$&mid rise=1 td=1.4n
meas tran wl5_top max v(wl5) from=1.5n to=2.75n
let vwl_mv = vwl_level * 1e3
let rise_ps = (t_hi - t_lo) * 1e12
let delay_ps = (t_mid - t_wlen) * 1e12
let swing_pct = 100 * wl5_top / vwl_level
echo "vwl_mv = $&vwl_mv"
echo "wl_rise_ps = $&rise_ps"
echo "wlen_to_wl_ps = $&delay_ps"
echo "wl_swing_pct = $&swing_pct"

* ---------------------------------------------------------------- unselected rows
let worst = 0
foreach row 0 1 2 3 4 6 7 8 9 10 11 12 13 14 15
  meas tran top_$row max v(wl$row) from=0.2n to=3.6n
  let worst = max(worst, top_$row)
end
let worst_mv = worst * 1e3
echo "wl_unselected_max_mv = $&worst_mv"

let points = length(time)
echo "timepoints = $&points"
rusage time
.endc
.end
