* ------------------------------------------------------------------------
* replica_column.spice  replica bitline that times the sense enable
* ------------------------------------------------------------------------
* Every cell sits on the replica row, so RBL falls sixteen times as fast as
* a bitline read by one cell. Its load copies the drawn bitline's: the
* same sixteen access junctions and wire, the precharge and the write
* driver's junctions, while the trip inverter's gates (sense_timer) stand in
* for the sense input pair's. A copy of the pair's gate with its channel
* held on at VSS made RBL 36 % heavier than BL in an AC run at slow.
.subckt replica_column rwl pre_n rbl vdd vss

* ---------------------------------------------------------------- cells
xcell0  rbl rblb rwl vdd vss replica_cell
xcell1  rbl rblb rwl vdd vss replica_cell
xcell2  rbl rblb rwl vdd vss replica_cell
xcell3  rbl rblb rwl vdd vss replica_cell
xcell4  rbl rblb rwl vdd vss replica_cell
xcell5  rbl rblb rwl vdd vss replica_cell
xcell6  rbl rblb rwl vdd vss replica_cell
xcell7  rbl rblb rwl vdd vss replica_cell
xcell8  rbl rblb rwl vdd vss replica_cell
xcell9  rbl rblb rwl vdd vss replica_cell
xcell10 rbl rblb rwl vdd vss replica_cell
xcell11 rbl rblb rwl vdd vss replica_cell
xcell12 rbl rblb rwl vdd vss replica_cell
xcell13 rbl rblb rwl vdd vss replica_cell
xcell14 rbl rblb rwl vdd vss replica_cell
xcell15 rbl rblb rwl vdd vss replica_cell

* ---------------------------------------------------------------- precharge
xprecharge rbl rblb pre_n vdd precharge

* ---------------------------------------------------------------- bitline load
* Copies of the devices that the column hangs on BL, held off
xpull  rbl  vss  vss  vss  sg13_lv_nmos w=1.5u l=0.13u as=0.29p ad=0.51p ps=3.38u pd=3.68u         $ write pull-down
xrest  rbl  vdd  vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u         $ write restore
.ends replica_column
