cell_rsnm  read static noise margin of the bitcell
* ------------------------------------------------------------------------
* cell_rsnm.sp  read butterfly of two half-cells, rotated axes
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
xdriver wl_in wl_rail vwl 0 wl_driver

* 0 V during the measure. The comparison sweep raises it by the underdrive,
* so the wordline sits at VDD (the access gates draw no DC current).
vlift   wl wl_rail 0

* ---------------------------------------------------------------- half-cells
* The loop is opened and each input is placed on the rotated axis, so one
* sweep of u traces both transfer curves along the line x - y = sqrt(2) u.
xleft   left_in  left_out  vdd wl vdd 0 halfcell
xright  right_in right_out vdd wl vdd 0 halfcell
vu      u 0 0
bleft   left_in  0 v = 1.41421356*v(u) + v(left_out)
bright  right_in 0 v = v(right_out) - 1.41421356*v(u)

* Half the diagonal distance between the curves, which is the side of the
* square that fits between them at this u
bgap    gap 0 v = (v(left_in) + v(left_out) - v(right_in) - v(right_out))/2

.save v(u) v(gap) v(vwl) v(wl) v(left_in) v(left_out) v(right_in) v(right_out)
.csparam vdd_value = {vdd}

* ---------------------------------------------------------------- measure
.control
let u_top = vdd_value/1.41421356
let u_bottom = -u_top
dc vu $&u_bottom $&u_top 0.002
set wr_singlescale
set wr_vecnames
wrdata cell_rsnm_butterfly.txt v(left_in) v(left_out) v(right_in) v(right_out) v(wl)

* Both lobes lie between the outer two sign changes of the gap. The stretches
* outside them are curve extensions beyond the rails and must not be counted.
let count = length(v(gap))
let index = vector(count - 1)
let positive = v(gap) gt 0
let change = positive[0,count-2] ne positive[1,count-1]
let first = vecmin(index + count*(change eq 0))
let last = vecmax(index*change) + 1
let spans = floor(mean(change)*(count - 1) + 0.5)
if spans ne 3
  echo "error: butterfly has $&spans crossings, not 3"
  quit 1
end
let lobe = v(gap)[$&first,$&last]
let lobe_high = vecmax(lobe)
let lobe_low = -vecmin(lobe)
let rsnm_mv = 1000*(lobe_high*(lobe_high lt lobe_low) + lobe_low*(lobe_high ge lobe_low))
let wordline = v(wl)[0]
echo "wordline at $&wordline V, lobes $&lobe_high V and $&lobe_low V"
echo "rsnm_mv = $&rsnm_mv"

* ---------------------------------------------------------------- comparison
* The same butterfly with the wordline at VDD, for the datasheet. It prints
* no figure. Mismatch samples skip it to save CPU time. Their two lobes
* differ by millivolts, while those of the nominal cell agree within a few
* microvolts.
if abs(lobe_high - lobe_low) lt 1e-4
  let lift = vdd_value - wordline
  alter vlift dc = $&lift
  dc vu $&u_bottom $&u_top 0.01
  wrdata cell_rsnm_butterfly_vdd.txt v(left_in) v(left_out) v(right_in) v(right_out) v(wl)
end
rusage time
.endc

.end
