wlgen_standby  generator standby current and rail tracking
* ------------------------------------------------------------------------
* wlgen_standby.sp  standby current and rail-to-tap error
* ------------------------------------------------------------------------
.include benches/lib/sources.spice
.include benches/lib/trim.spice
.include benches/blocks/wlgen_load.spice
.csparam vdd_v = {vdd}

* ---------------------------------------------------------------- supply and pins
vdd    vdd    0  {vdd}
vcells vddc   0  {vdd}
xbias  ibsrc  bias_source
vibias ibsrc  ibias  0
xtrim  trim0  trim1  trim2  trim_pins
vpd    pdsrc  0  0
rpd    pdsrc  pd  1k
vsel   selsrc 0  0
rsel   selsrc sel  1k

* ---------------------------------------------------------------- generator and load
xgen   ibias  trim0  trim1  trim2  pd  vwl  vdd  0  wl_generator
xload  vwl    sel    vddc  0  wlgen_load

.control
save v(vwl) v(xgen.tap) i(vdd) i(vibias)
let error = vector(8)

* ---------------------------------------------------------------- rail against tap, PD low
foreach code 0 1 2 3 4 5 6 7
  alterparam trim_code = $code
  reset
  op
  let error[$code] = abs(v(vwl) - v(xgen.tap)) * 1000
end
print error
let worst = vecmax(error)
echo "rail_tap_mv = $&worst"

* ---------------------------------------------------------------- standby, PD high
* Leakage is read at the end of an idle transient, since a failed operating
* point would silently fall back to a transient one.
alter vpd dc = $&vdd_v
tran 1n 2u
let last = length(time) - 1
let i_vdd = -i(vdd)[last]
let i_bias = i(vibias)[last]
let standby = (i_vdd + i_bias) / 1n
let rail = v(vwl)[last] / 1m
echo "standby_na = $&standby"
echo "standby_rail_mv = $&rail"
.endc
.end
