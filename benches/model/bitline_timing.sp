bitline_timing  wordline of one read for the bitline model
* ------------------------------------------------------------------------
* bitline_timing.sp  wordline waveform and sense timer delay of one read
* ------------------------------------------------------------------------
* The read of column_split with the critical column replaced by the load
* that its cell and sense amplifier put on the row and on SAE. The drawn
* column's wire capacitance on wl14 and sae is added by
* scripts/model_bitline.py from the extracted netlist. The sense timer's
* delay is read from the replica bitline's half-way point to SAE's.
.include benches/lib/sources.spice
.include benches/lib/trim.spice
.include benches/lib/array_loads.spice
.include cells/periphery.spice
.include benches/lib/single_read.spice

* ---------------------------------------------------------------- critical column's gates
xedge_read wl14 pre_n sae vdd vddp 0 column_edge

.save v(wl14) v(sae) v(rbl) v(xperiphery.vwl)

.control
tran 2p 4n 0 20p
linearize v(wl14) v(rbl) v(sae)
meas tran t_wordline when v(wl14) = 0.05 rise = 1
meas tran t_replica_half when v(rbl) = half fall = 1
meas tran t_sense when v(sae) = half rise = 1
let wordline = v(wl14)
let chain = t_sense - t_replica_half
wrdata wordline.txt wordline
echo "t_wordline_s = $&t_wordline"
echo "t_chain_s = $&chain"
.endc

.end
