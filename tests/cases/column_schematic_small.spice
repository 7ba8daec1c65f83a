* column_schematic_small.spice  the same column before extraction, no wire capacitors
.subckt column wl0 wl1 pre_n sae wden latch d q vdd vddp vss
xcell0 bl blb wl0 vdd vss bitcell
xcell1 bl blb wl1 vdd vss bitcell
.ends column
