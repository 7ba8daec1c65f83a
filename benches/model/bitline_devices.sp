bitline_devices  wordline rail and cell device currents for the bitline model
* ------------------------------------------------------------------------
* bitline_devices.sp  rail and read devices at one corner
* ------------------------------------------------------------------------
* scripts/model_bitline.py sets access_w, access_l, pull_down_w and
* pull_down_l from the model's cell geometry, so a cell drawn with other
* sizes departs from the model.
.include benches/lib/sources.spice
.include benches/lib/trim.spice

* ---------------------------------------------------------------- generator
vdd    vdd    0  {vdd}
xbias  ibias  bias_source
xtrim  trim0  trim1  trim2  trim_pins
vpd    pdsrc  0  0
rpd    pdsrc  pd  1k
xgen   ibias  trim0  trim1  trim2  pd  vwl  vdd  0  wl_generator

* ---------------------------------------------------------------- read devices
xax    dax  gax  sax  0  sg13_lv_nmos w={access_w} l={access_l}
vdax   dax  0  {vdd}
vgax   gax  0  0
vsax   sax  0  0
xpd    dpd  gpd  0  0  sg13_lv_nmos w={pull_down_w} l={pull_down_l}
vdpd   dpd  0  0.05
vgpd   gpd  0  {vdd}
.csparam supply = {vdd}

.control
* Every op starts a new plot, so results are kept in shell variables.
op
let rail = v(vwl)
set rail = "$&rail"
echo "rail_v = $rail"

* ---------------------------------------------------------------- access around the rail
alter vgax dc = $rail
op
let current = -i(vdax)
echo "i_top = $&current"
alter vgax dc = $rail - 0.15
op
let current = -i(vdax)
echo "i_low_gate = $&current"
alter vgax dc = $rail
alter vsax dc = 0.15
op
let current = -i(vdax)
echo "i_raised_source = $&current"
alter vsax dc = 0
alter vdax dc = supply - 0.3
op
let current = -i(vdax)
echo "i_low_drain = $&current"

* ---------------------------------------------------------------- pull-down, linear
op
let current = -i(vdpd)
echo "i_pull_down_first = $&current"
alter vdpd dc = 0.15
op
let current = -i(vdpd)
echo "i_pull_down_second = $&current"
.endc

.end
