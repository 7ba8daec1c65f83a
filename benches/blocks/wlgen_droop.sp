wlgen_droop  rail droop when a read opens two rows
* ------------------------------------------------------------------------
* wlgen_droop.sp  rail droop from the wordline pulses of one read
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

* ---------------------------------------------------------------- both rows for 2 ns
vsel   selsrc 0  pwl(0 {vdd} 1u {vdd} 1.00005u 0 1.002u 0 1.00205u {vdd})
rsel   selsrc sel  100

* ---------------------------------------------------------------- generator and load
xgen   ibias  trim0  trim1  trim2  pd  vwl  vdd  0  wl_generator
xload  vwl    sel    vddc  0  wlgen_load

.control
save v(vwl)
tran 1n 1.2u 0.9u
let droop = (v(vwl)[0] - vecmin(v(vwl))) / 1m
echo "droop_mv = $&droop"
.endc
.end
