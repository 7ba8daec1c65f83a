column_split  bitline split at SAE in one self-timed read of the critical column
* ------------------------------------------------------------------------
* column_split.sp  one read: split at SAE, replica skew, access from WLEN
* ------------------------------------------------------------------------
.include benches/lib/sources.spice
.include benches/lib/trim.spice
.include benches/lib/array_loads.spice
.include cells/periphery.spice
.include benches/lib/single_read.spice

* ---------------------------------------------------------------- critical column
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wden latch d q vdd vddp 0 column
cq     q 0 10f
xqload q_next q vddp 0 sg13g2_inv_1

* ---------------------------------------------------------------- cell states
* Row 14 holds 0 and is read, the other rows alternate. Q starts at 1, so
* the read must turn it.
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
.ic v(xcol.xsense.hold)={vdd} v(xcol.xsense.hold_n)=0

.save v(wl14) v(rwl) v(xperiphery.vwl) v(sae) v(q) v(rbl) v(xcol.bl) v(xcol.blb)

* ---------------------------------------------------------------- measure
.control
tran 2p 3.2n 0 20p
let points = length(time)
echo "timepoints = $&points"
rusage time
linearize v(wl14) v(rwl) v(xperiphery.vwl) v(sae) v(q) v(rbl) v(xcol.bl) v(xcol.blb)

* Rows cross half of the rail, SAE, RBL and Q half of VDD. Each crossing is
* the first index past its level, and a missing one stops the run.
let count = length(time)
let index = vector(count)
let row = v(wl14) - 0.5*v(xperiphery.vwl)
let replica = v(rwl) - 0.5*v(xperiphery.vwl)
let opened = vecmin(index + count*((row gt 0) eq 0))
let replica_opened = vecmin(index + count*((replica gt 0) eq 0))
let tripped = vecmin(index + count*((v(rbl) lt half) eq 0))
let sense = vecmin(index + count*((v(sae) gt half) eq 0))
let turned = vecmin(index + count*((v(q) lt half) eq 0))
if opened ge count
  echo "error: the read row never opened"
  quit 1
end
if replica_opened ge count
  echo "error: the replica row never opened"
  quit 1
end
if sense ge count
  echo "error: SAE never rose"
  quit 1
end
let split_mv = (v(xcol.blb)[sense] - v(xcol.bl)[sense]) * 1000
let lead_ps = (opened - replica_opened) * 2
let skew_ps = abs(lead_ps)
let gap_ns = (sense - opened) * 0.002
let trip_ns = (tripped - opened) * 0.002
let rail = v(xperiphery.vwl)[sense]
let read_errors = v(q)[count - 1] gt half
echo "rail at SAE $&rail V, RBL half way $&trip_ns ns after the row"
echo "replica row leads the read row by $&lead_ps ps"
echo "split_mv = $&split_mv"
echo "replica_skew_ps = $&skew_ps"
echo "t_wl_to_sae_ns = $&gap_ns"
if turned lt count
  let q_ns = (turned - sense) * 0.002
  echo "t_sae_to_q_ns = $&q_ns"
end
echo "read_errors = $&read_errors"
.endc

.end
