logic_phases  sequencer phases of a write and a read cycle, RTL and gate level
* ------------------------------------------------------------------------
* logic_phases.sp  phase edges of both sequencer views
* ------------------------------------------------------------------------
.include benches/lib/sequencer_rtl.spice
.include build/gl/sequencer_fastwake.spice

* ---------------------------------------------------------------- supply
vsupply vddp_src 0 {vdd}
rsupply vddp_src vddp 0.5
.csparam half = {vdd/2}

* ---------------------------------------------------------------- sequencers
* Both views take the same pins. Each output drives what follows it in the
* periphery: a kit buffer on LATCH, PRE_N and WDEN, the row gate on WLEN,
* and the sense timer and the read flag's inverter on SAE_EN.
xrtl clk rst_n pd cs we latch_rtl pre_n_rtl wlen_rtl sae_en_rtl wden_rtl ready_rtl vddp 0 sequencer_fastwake_rtl
xgl  clk rst_n pd cs we latch_gl  pre_n_gl  wlen_gl  sae_en_gl  wden_gl  ready_gl  vddp 0 sequencer_fastwake

xload_latch_rtl b_latch_rtl latch_rtl vddp 0 sg13g2_buf_4
xload_pre_n_rtl b_pre_n_rtl pre_n_rtl vddp 0 sg13g2_buf_8
xload_wden_rtl  b_wden_rtl  wden_rtl  vddp 0 sg13g2_buf_4
xload_latch_gl  b_latch_gl  latch_gl  vddp 0 sg13g2_buf_4
xload_pre_n_gl  b_pre_n_gl  pre_n_gl  vddp 0 sg13g2_buf_8
xload_wden_gl   b_wden_gl   wden_gl   vddp 0 sg13g2_buf_4
cready_rtl ready_rtl 0 5f
cready_gl  ready_gl  0 5f

* The replica bitline is held high, so the timer never fires and SAE_EN
* sees the enable NAND's input with the trip inverter's output low.
xtimer_rtl     vddp       sae_en_rtl sae_rtl   sae_n_rtl vddp 0 sense_timer
xgate_wlen_rtl wlen_n_rtl wlen_rtl   sae_n_rtl vddp      0      sg13g2_nand2_2
xinv_read_rtl  read_n_rtl sae_en_rtl vddp      0                sg13g2_inv_1
xtimer_gl      vddp       sae_en_gl  sae_gl    sae_n_gl  vddp 0 sense_timer
xgate_wlen_gl  wlen_n_gl  wlen_gl    sae_n_gl  vddp      0      sg13g2_nand2_2
xinv_read_gl   read_n_gl  sae_en_gl  vddp      0                sg13g2_inv_1

* ---------------------------------------------------------------- stimulus
* Clock edges at 0.625 ns + k x 1.25 ns. Reset ends at 2 ns, READY rises on
* the fourth edge after it (6.875 ns), the write launches at 8.125 ns and the
* read follows back to back at 18.125 ns. SAE_EN falls as WE rises with CS
* before the write, and rises again as the write latch opens at the write's
* step 7 edge, a step ahead of the read.
vclk clk_src 0 pulse(0 {vdd} 0.6n 0.05n 0.05n 0.575n 1.25n)
rclk clk_src clk 50
vrst rst_n_src 0 pwl(0 0 2.0n 0 2.05n {vdd})
rrst rst_n_src rst_n 100
vpd  pd_src 0 0
rpd  pd_src pd 100
vcs  cs_src 0 pwl(0 0 7.5n 0 7.55n {vdd} 18.75n {vdd} 18.8n 0)
rcs  cs_src cs 100
vwe  we_src 0 pwl(0 0 7.5n 0 7.55n {vdd} 8.75n {vdd} 8.8n 0)
rwe  we_src we 100

.save v(clk) v(ready_rtl) v(ready_gl)
+ v(latch_rtl) v(pre_n_rtl) v(wlen_rtl) v(sae_en_rtl) v(wden_rtl)
+ v(latch_gl) v(pre_n_gl) v(wlen_gl) v(sae_en_gl) v(wden_gl)
.tran 50p 29n

.control
run

* ---------------------------------------------------------------- launching edges
meas tran t_write when v(clk)=$&half rise=7
meas tran t_read  when v(clk)=$&half rise=15
let step = 1.25e-9

* ---------------------------------------------------------------- edges
* Times are printed from the launching edge, so the step of an edge is the
* whole part of the time divided by 1.25 ns. SAE_EN follows WE at idle, so
* its searches start a step ahead of each launching edge.
foreach view rtl gl
  meas tran ready_$view when v(ready_$view)=$&half rise=1
  let ready_ns = (ready_$view - 2e-9) * 1e9
  echo "ready_after_reset_{$view}_ns = $&ready_ns"

  let t_ahead = t_write - step
  meas tran w_sae_en_fall_$view when v(sae_en_$view)=$&half fall=1 td=$&t_ahead
  let t0 = t_write - 0.2e-9
  meas tran w_latch_fall_$view  when v(latch_$view)=$&half  fall=1 td=$&t0
  meas tran w_pre_n_rise_$view  when v(pre_n_$view)=$&half  rise=1 td=$&t0
  meas tran w_wlen_rise_$view   when v(wlen_$view)=$&half   rise=1 td=$&t0
  meas tran w_wden_rise_$view   when v(wden_$view)=$&half   rise=1 td=$&t0
  meas tran w_wlen_fall_$view   when v(wlen_$view)=$&half   fall=1 td=$&t0
  meas tran w_wden_fall_$view   when v(wden_$view)=$&half   fall=1 td=$&t0
  meas tran w_pre_n_fall_$view  when v(pre_n_$view)=$&half  fall=1 td=$&t0
  meas tran w_latch_rise_$view  when v(latch_$view)=$&half  rise=1 td=$&t0
  * A write's SAE_EN is taken from its wordline's opening step to the step 7
  * edge, where the latch opens again.
  let t_open = t_write + step
  let t_close = t_write + 7 * step
  meas tran w_sae_en_max_$view max v(sae_en_$view) from=$&t_open to=$&t_close

  let t_ahead = t_read - step - 0.2e-9
  meas tran r_sae_en_rise_$view  when v(sae_en_$view)=$&half rise=1 td=$&t_ahead
  let t1 = t_read - 0.2e-9
  meas tran r_latch_fall_$view  when v(latch_$view)=$&half  fall=1 td=$&t1
  meas tran r_pre_n_rise_$view  when v(pre_n_$view)=$&half  rise=1 td=$&t1
  meas tran r_wlen_rise_$view    when v(wlen_$view)=$&half   rise=1 td=$&t1
  meas tran r_wlen_fall_$view    when v(wlen_$view)=$&half   fall=1 td=$&t1
  meas tran r_sae_en_fall_$view  when v(sae_en_$view)=$&half fall=1 td=$&t1
  meas tran r_pre_n_fall_$view  when v(pre_n_$view)=$&half  fall=1 td=$&t1
  meas tran r_latch_rise_$view  when v(latch_$view)=$&half  rise=1 td=$&t1
  meas tran r_wden_max_$view max v(wden_$view) from=$&t1 to=28.9e-9

  foreach edge sae_en_fall latch_fall pre_n_rise wlen_rise wden_rise wlen_fall wden_fall pre_n_fall latch_rise
    let ns = (w_{$edge}_$view - t_write) * 1e9
    echo "write_{$edge}_{$view}_ns = $&ns"
  end
  foreach edge sae_en_rise latch_fall pre_n_rise wlen_rise wlen_fall sae_en_fall pre_n_fall latch_rise
    let ns = (r_{$edge}_$view - t_read) * 1e9
    echo "read_{$edge}_{$view}_ns = $&ns"
  end
  let ns = (r_wlen_rise_$view - r_sae_en_rise_$view) * 1e9
  echo "read_sae_en_lead_{$view}_ns = $&ns"
  * SAE_EN must close a step after WLEN, so that sae_n never rises at the
  * row gate while WLEN is still high.
  let ns = (r_sae_en_fall_$view - r_wlen_fall_$view) * 1e9
  echo "read_sae_en_after_wlen_{$view}_ns = $&ns"
  let mv = w_sae_en_max_$view * 1e3
  echo "write_sae_en_max_{$view}_mv = $&mv"
  let mv = r_wden_max_$view * 1e3
  echo "read_wden_max_{$view}_mv = $&mv"
end

* ---------------------------------------------------------------- views against each other
let worst = 0
foreach edge sae_en_fall latch_fall pre_n_rise wlen_rise wden_rise wlen_fall wden_fall pre_n_fall latch_rise
  let worst = max(worst, abs(w_{$edge}_gl - w_{$edge}_rtl))
end
foreach edge sae_en_rise latch_fall pre_n_rise wlen_rise wlen_fall sae_en_fall pre_n_fall latch_rise
  let worst = max(worst, abs(r_{$edge}_gl - r_{$edge}_rtl))
end
let worst_ps = worst * 1e12
echo "view_mismatch_max_ps = $&worst_ps"
let points = length(time)
echo "timepoints = $&points"
rusage time
.endc
.end
