wlgen_loop  rail buffer loop gain and phase margin
* ------------------------------------------------------------------------
* wlgen_loop.sp  loop gain of the rail buffer with its real load
* ------------------------------------------------------------------------
.include benches/lib/sources.spice
.include benches/lib/trim.spice
.include benches/blocks/wlgen_load.spice

* ---------------------------------------------------------------- supply and pins
vdd    vdd    0  {vdd}
vcells vddc   0  {vdd}
xbias  ibias  bias_source
xtrim  trim0  trim1  trim2  trim_pins
vpd    pdsrc  0  0
rpd    pdsrc  pd  1k
vsel   selsrc 0  0
rsel   selsrc sel  1k

* ---------------------------------------------------------------- generator and load
xgen   ibias  trim0  trim1  trim2  pd  vwl  vdd  0  wl_generator
xload  vwl    sel    vddc  0  wlgen_load

* The buffer input is a gate, so a test current into the tap sets v(tap)
* without loading the loop. The follower gain H = vwl/tap then gives the
* loop gain T = H/(1-H) exactly.
iprobe 0  xgen.tap  dc 0  ac 1u

.control
save v(vwl) v(xgen.tap)
let pm_code = vector(8)
let ugf_code = vector(8)
let index8 = vector(8)

* ---------------------------------------------------------------- code sweep
foreach code 0 1 2 3 4 5 6 7
  alterparam trim_code = $code
  reset
  ac dec 40 1k 1g
  let loop = v(vwl) / (v(xgen.tap) - v(vwl))
  let loop_mag = abs(loop)
  let loop_ph = 180 / pi * cph(loop)
  let freq = real(frequency)
  let index = vector(length(freq))
  let above = loop_mag ge 1

* Last point at or above unity gain, then log interpolation to the next
  let i0 = vecmax(index * above)
  let pm_code[$code] = -999
  let ugf_code[$code] = 0
  if above[0] = 1 and i0 < length(freq) - 1
    let frac = ln(loop_mag[i0]) / (ln(loop_mag[i0]) - ln(loop_mag[i0 + 1]))
    let ugf_code[$code] = freq[i0] * (freq[i0 + 1] / freq[i0]) ^ frac / 1e6
    let pm_code[$code] = 180 + loop_ph[i0] + frac * (loop_ph[i0 + 1] - loop_ph[i0])
  end
end

* ---------------------------------------------------------------- worst code
print pm_code ugf_code
let pm = vecmin(pm_code)
echo "phase_margin_deg = $&pm"
let worst = vecmax(index8 * (pm_code eq pm))
let ugf = ugf_code[worst]
echo "unity_gain_mhz = $&ugf"
.endc
.end
