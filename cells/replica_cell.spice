* ------------------------------------------------------------------------
* replica_cell.spice  6T cell held at 0 on its BL side
* ------------------------------------------------------------------------
* The BLB-side storage node is strapped to VDD, so the BL-side node holds 0
* and the cell sinks its read current from BL whenever its wordline opens.
.subckt replica_cell bl blb wl vdd vss
xleft  vdd q   bl  wl vdd vss halfcell
xright q   vdd blb wl vdd vss halfcell
.ends replica_cell
