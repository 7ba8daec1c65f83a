wlgen_startup  rail settling after power-down release
* ------------------------------------------------------------------------
* wlgen_startup.sp  wake-up of the rail from the power-down state
* ------------------------------------------------------------------------
.include benches/lib/sources.spice
.include benches/lib/trim.spice
.include benches/blocks/wlgen_load.spice
.csparam vdd_v = {vdd}

* ---------------------------------------------------------------- supply and pins
vdd    vdd    0  {vdd}
vcells vddc   0  {vdd}
xbias  ibias  bias_source
xtrim  trim0  trim1  trim2  trim_pins
vpd    pdsrc  0  pwl(0 {vdd} 300n {vdd} 300.05n 0)
rpd    pdsrc  pd  1k
vsel   selsrc 0  0
rsel   selsrc sel  1k

* ---------------------------------------------------------------- generator and load
xgen   ibias  trim0  trim1  trim2  pd  vwl  vdd  0  wl_generator
xload  vwl    sel    vddc  0  wlgen_load

.control
save v(vwl) v(pd)
tran 1n 2.3u

* ---------------------------------------------------------------- release and final level
let last = length(time) - 1
let t_release = vecmax(time * (v(pd) gt vdd_v / 2))
let v_final = v(vwl)[last]
let late = time ge 2.0u
let drift = vecmax(abs(v(vwl) - v_final) * late) / 1m

* ---------------------------------------------------------------- last exit from the 5 mV band
let outside = abs(v(vwl) - v_final) gt 5m
let t_last = vecmax(time * outside)
let settle = (t_last - t_release) / 1n

* A rail still moving at the end has no final value, so no figure is printed.
if drift < 1
  echo "settle_ns = $&settle"
  echo "rail_final_v = $&v_final"
else
  echo "rail still drifting $&drift mV in the last 300 ns"
end
.endc
.end
