wlgen_trim  wordline rail at every trim code
* ------------------------------------------------------------------------
* wlgen_trim.sp  rail and trim steps over the eight codes
* ------------------------------------------------------------------------
.include benches/lib/sources.spice
.include benches/lib/trim.spice
.include benches/blocks/wlgen_load.spice

* The load's drivers and cells are fixtures of this bench, read from their
* schematics, so the row holds on the generator alone.
.include cells/wl_driver.spice
.include cells/bitcell.spice
.include cells/halfcell.spice

* ---------------------------------------------------------------- supply and pins
vdd    vdd    0  {vdd}
xbias  ibias  bias_source
xtrim  trim0  trim1  trim2  trim_pins
vpd    pdsrc  0  0
rpd    pdsrc  pd  1k
vsel   selsrc 0  0
rsel   selsrc sel  1k

* ---------------------------------------------------------------- generator and load
xgen   ibias  trim0  trim1  trim2  pd  vwl  vdd  0  wl_generator
vcells vddc   0  {vdd}
xload  vwl    sel    vddc  0  wlgen_load

.control
save v(vwl) v(xgen.tap) v(xgen.vrep) i(vdd)
let rail = vector(8)
let tap = vector(8)
let rep = vector(8)
let supply = vector(8)

* ---------------------------------------------------------------- code sweep
foreach code 0 1 2 3 4 5 6 7
  alterparam trim_code = $code
  reset
  op
  let rail[$code] = v(vwl)
  let tap[$code] = v(xgen.tap)
  let rep[$code] = vdd - v(xgen.vrep)
  let supply[$code] = -i(vdd) * 1e6
end

* ---------------------------------------------------------------- steps
let step = vector(7)
foreach code 0 1 2 3 4 5 6
  let step[$code] = (rail[$code] - rail[$code + 1]) * 1000
end
let step_min = vecmin(step)
let step_max = vecmax(step)
let offset = vecmax(abs(rail - tap)) * 1000
let static = vecmax(supply)
print rail tap rep step supply
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
echo "rail_offset_mv = $&offset"
echo "static_ua = $&static"

* ---------------------------------------------------------------- rail table
setplot new
let code = vector(8)
let vwl = rail
let vwl_tap = tap
setscale code
set wr_singlescale
set wr_vecnames
wrdata wlgen_trim_rail.txt vwl vwl_tap
.endc
.end
