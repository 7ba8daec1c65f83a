* ------------------------------------------------------------------------
* bitcell.spice  6T cell from two cross-coupled half-cells
* ------------------------------------------------------------------------
* q is the node on the bl side, so q = 1 reads as bl above blb
.subckt bitcell bl blb wl vdd vss
xleft  qb q  bl  wl vdd vss halfcell
xright q  qb blb wl vdd vss halfcell
.ends bitcell
