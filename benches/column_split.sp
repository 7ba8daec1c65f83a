column_split  bitline split at SAE in one read of the critical column
* ------------------------------------------------------------------------
* column_split.sp  one read, split and wordline-to-SAE time
* ------------------------------------------------------------------------
.include benches/lib/sources.spice
.include benches/lib/trim.spice
.include benches/lib/array_loads.spice
.include benches/lib/single_read.spice

* ---------------------------------------------------------------- columns
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wden latch d q vdd vddp 0 column
cq   q 0 10f

* ---------------------------------------------------------------- cell states
* Row 14 holds 0 and is read, the other rows alternate.
.ic v(xcol.xcell15.q)=0
.ic v(xcol.xcell14.q)=0
.ic v(xcol.xcell13.q)=0
.ic v(xcol.xcell12.q)={vdd}
.ic v(xcol.xcell11.q)=0
.ic v(xcol.xcell10.q)={vdd}
.ic v(xcol.xcell9.q)=0
.ic v(xcol.xcell8.q)={vdd}
.ic v(xcol.xcell7.q)=0
.ic v(xcol.xcell6.q)={vdd}
.ic v(xcol.xcell5.q)=0
.ic v(xcol.xcell4.q)={vdd}
.ic v(xcol.xcell3.q)=0
.ic v(xcol.xcell2.q)={vdd}
.ic v(xcol.xcell1.q)=0
.ic v(xcol.xcell0.q)={vdd}

.save v(wl14) v(vwl) v(sae) v(q) v(xcol.bl) v(xcol.blb)

* ---------------------------------------------------------------- measure
.control
tran 2p 4.5n 0 20p
let points = length(time)
echo "timepoints = $&points"
rusage time
linearize v(wl14) v(vwl) v(sae) v(q) v(xcol.bl) v(xcol.blb)

* The wordline's 50% point is half of the rail, SAE's half of VDD.
let count = length(time)
let index = vector(count)
let wordline = v(wl14) - 0.5*v(vwl)
let opened = vecmin(index + count*((wordline gt 0) eq 0))
let sense = vecmin(index + count*((v(sae) gt half) eq 0))
if opened ge count
  echo "error: the wordline never opened"
  quit 1
end
if sense ge count
  echo "error: SAE never rose"
  quit 1
end
let gap_ns = (sense - opened) * 0.002
let split_mv = (v(xcol.blb)[sense] - v(xcol.bl)[sense]) * 1000
let rail = v(vwl)[sense]
let read_errors = v(q)[count - 1] gt half
echo "rail at SAE $&rail V"
echo "t_wl_to_sae_ns = $&gap_ns"
echo "split_mv = $&split_mv"
echo "read_errors = $&read_errors"
.endc

.end
