cell_wm  write margin of the bitcell
* ------------------------------------------------------------------------
* cell_wm.sp  bitline voltage that flips the cell, both sides
* ------------------------------------------------------------------------
.include benches/lib/sources.spice
.include benches/lib/trim.spice

* ---------------------------------------------------------------- wordline rail
vsupply vdd 0 {vdd}
xbias   ibias bias_source
xtrim   trim0 trim1 trim2 trim_pins
rpd     pd    0 10k
xgen    ibias trim0 trim1 trim2 pd vwl vdd 0 wl_generator
rwl_in  wl_in 0 10k
xdriver wl_in wl vwl 0 wl_driver

* ---------------------------------------------------------------- cell and bitlines
* One sweep of s carries the cell through every step without a new operating
* point: blb pulses low to write q = 1 (s 0 to 1), bl falls and returns (s 1
* to 3) to write q = 0, then blb falls (s 3 to 4) to write q = 1 again.
xcell   bl blb wl vdd 0 bitcell
vsweep  s 0 0
bbl     bl  0 v = v(vdd)*min(1, abs(2 - v(s)))
bblb    blb 0 v = v(vdd)*min(1, min(2*abs(0.5 - v(s)), abs(4 - v(s))))

.save v(s) v(bl) v(blb) v(xcell.q) v(xcell.qb) v(wl)

* ---------------------------------------------------------------- measure
.control
dc vsweep 0 4 0.001

let count = length(v(s))
let index = vector(count)
let state = v(xcell.q) - v(xcell.qb)
let written = vecmin(index + count*((v(s) ge 1) eq 0))
if state[$&written] le 0
  echo "error: the first write left q low"
  quit 1
end

* First point flipped in each direction
let low_flip = vecmin(index + count*(((state lt 0)*(v(s) gt 1)) eq 0))
let high_flip = vecmin(index + count*(((state gt 0)*(v(s) gt 3)) eq 0))
if low_flip ge count
  echo "error: q = 1 was never overwritten"
  quit 1
end
if high_flip ge count
  echo "error: q = 0 was never overwritten"
  quit 1
end
let margin_low = v(bl)[$&low_flip]
let margin_high = v(blb)[$&high_flip]
let wm_mv = 1000*(margin_low*(margin_low lt margin_high) + margin_high*(margin_low ge margin_high))
let wordline = v(wl)[0]
echo "wordline at $&wordline V, bl flips at $&margin_low V, blb at $&margin_high V"
echo "wm_mv = $&wm_mv"
rusage time
.endc

.end
