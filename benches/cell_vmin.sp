cell_vmin  read Vmin of the bitcell
* ------------------------------------------------------------------------
* cell_vmin.sp  reverse supply sweep with the wordline open
* ------------------------------------------------------------------------
.include benches/lib/sources.spice
.include benches/lib/trim.spice

* ---------------------------------------------------------------- supply
* The supply follows s: it holds 1.32 V while blb pulses low to write q = 1
* (s 0 to 1), then falls 1 V for each unit of s. The cell is written rather
* than set by a nodeset, because the symmetric cell can settle metastable.
* The sweep stops at 0.40 V, because the kit models lose convergence near
* 0.37 V at slow.
vsweep  s 0 0
bsupply vdd 0 v = min(1.32, 2.32 - v(s))

* ---------------------------------------------------------------- wordline rail
xbias   ibias bias_source
xtrim   trim0 trim1 trim2 trim_pins
rpd     pd    0 10k
xgen    ibias trim0 trim1 trim2 pd vwl vdd 0 wl_generator
rwl_in  wl_in 0 10k
xdriver wl_in wl vwl 0 wl_driver

* ---------------------------------------------------------------- cell
xcell   vdd blb wl vdd 0 bitcell
bblb    blb 0 v = v(vdd)*min(1, 2*abs(0.5 - v(s)))

.save v(s) v(vdd) v(vwl) v(xgen.tap) v(xcell.q) v(xcell.qb)

* ---------------------------------------------------------------- measure
.control
dc vsweep 0 1.92 0.005
set wr_singlescale
set wr_vecnames
wrdata cell_vmin_sweep.txt v(vdd) v(vwl) v(xgen.tap) v(xcell.q) v(xcell.qb)

* A point counts while the cell keeps q = 1 by half the supply and the
* rail follows its tap within 10 mV. The first point that fails ends the run.
let count = length(v(s))
let index = vector(count)
let holds = (v(xcell.q) - v(xcell.qb)) gt 0.5*v(vdd)
let tracks = abs(v(vwl) - v(xgen.tap)) le 0.010
let failed = (holds*tracks) eq 0
let start = vecmin(index + count*((v(s) ge 1) eq 0))
let first_fail = vecmin(index + count*((failed*(index ge start)) eq 0))
if first_fail le start
  echo "error: the first point at 1.32 V already fails"
  quit 1
end
let last_good = first_fail - 1
let vmin_v = v(vdd)[$&last_good]
if first_fail ge count
  echo "no failure down to the end of the sweep"
else
  let cell_state = holds[$&first_fail]
  let rail_state = tracks[$&first_fail]
  echo "first failing point: cell holds $&cell_state, rail tracks $&rail_state"
end
echo "vmin_v = $&vmin_v"
rusage time
.endc

.end
