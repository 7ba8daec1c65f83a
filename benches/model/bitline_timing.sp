bitline_timing  wordline of one read for the bitline model
* ------------------------------------------------------------------------
* bitline_timing.sp  wordline waveform of one read
* ------------------------------------------------------------------------
* The read of column_split with the critical column replaced by the load
* that its cell and sense amplifier put on the row and on SAE. The drawn
* column's wire capacitance on wl14 and sae is added by
* scripts/model_bitline.py from the extracted netlist.
.include benches/lib/sources.spice
.include benches/lib/trim.spice
.include benches/lib/array_loads.spice
.include cells/periphery.spice
.include benches/lib/single_read.spice

* ---------------------------------------------------------------- critical column's gates
xedge_read wl14 pre_n sae vdd vddp 0 column_edge

.save v(wl14) v(sae) v(xperiphery.vwl)

.control
tran 2p 4n 0 20p
linearize v(wl14)
meas tran t_wordline when v(wl14) = 0.05 rise = 1
let wordline = v(wl14)
wrdata wordline.txt wordline
echo "t_wordline_s = $&t_wordline"
.endc

.end
