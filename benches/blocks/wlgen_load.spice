* ------------------------------------------------------------------------
* wlgen_load.spice  wordline drivers and the two rows of a read on VWL
* ------------------------------------------------------------------------
.include benches/lib/array_loads.spice

* The replica row's cell is read from its schematic where a configuration
* does not list it, as wlgen_trim reads the other cells of the load.
.include cells/replica_cell.spice

.subckt wlgen_load vwl sel vdd vss
xrows  vwl  sel  sel  vdd  vss  wlgen_rows
.ends wlgen_load

* A write opens its row alone, because the replica row is closed in writes.
.subckt wlgen_rows vwl row replica vdd vss

* ---------------------------------------------------------------- driver inputs
vin_off  in_off  vss  {vdd}
rin_off  in_off  off  1k

* ---------------------------------------------------------------- closed rows
xdrv00  off  wl00  vwl  vss  wl_driver
xdrv01  off  wl01  vwl  vss  wl_driver
xdrv02  off  wl02  vwl  vss  wl_driver
xdrv03  off  wl03  vwl  vss  wl_driver
xdrv04  off  wl04  vwl  vss  wl_driver
xdrv05  off  wl05  vwl  vss  wl_driver
xdrv06  off  wl06  vwl  vss  wl_driver
xdrv07  off  wl07  vwl  vss  wl_driver
xdrv08  off  wl08  vwl  vss  wl_driver
xdrv09  off  wl09  vwl  vss  wl_driver
xdrv10  off  wl10  vwl  vss  wl_driver
xdrv11  off  wl11  vwl  vss  wl_driver
xdrv12  off  wl12  vwl  vss  wl_driver
xdrv13  off  wl13  vwl  vss  wl_driver
xdrv15  off  wl15  vwl  vss  wl_driver

* Drawn wiring of sixteen columns (benches/lib/array_loads.spice)
cw_wl00  wl00  vss  {16 * c_wl_edge}
cw_wl01  wl01  vss  {16 * c_wl_inner}
cw_wl02  wl02  vss  {16 * c_wl_inner}
cw_wl03  wl03  vss  {16 * c_wl_inner}
cw_wl04  wl04  vss  {16 * c_wl_inner}
cw_wl05  wl05  vss  {16 * c_wl_inner}
cw_wl06  wl06  vss  {16 * c_wl_inner}
cw_wl07  wl07  vss  {16 * c_wl_inner}
cw_wl08  wl08  vss  {16 * c_wl_inner}
cw_wl09  wl09  vss  {16 * c_wl_inner}
cw_wl10  wl10  vss  {16 * c_wl_inner}
cw_wl11  wl11  vss  {16 * c_wl_inner}
cw_wl12  wl12  vss  {16 * c_wl_inner}
cw_wl13  wl13  vss  {16 * c_wl_inner}
cw_wl15  wl15  vss  {16 * c_wl_edge}

* ---------------------------------------------------------------- open rows
* Every read opens row 14 and the replica row together, so VWL charges
* both. Each carries sixteen cells and the wiring of an interior row.
xdrv14   row      wl14  vwl  vss  wl_driver
cw_wl14  wl14     vss   {16 * c_wl_inner}
xdrvr    replica  rwl   vwl  vss  wl_driver
cw_rwl   rwl      vss   {16 * c_wl_inner}

* Bitlines held at VDD as after precharge
vbl    blsrc  vss  {vdd}
rbl    blsrc  bl   100
rblb   blsrc  blb  100
rrbl   blsrc  rbl  100
rrblb  blsrc  rblb 100

* ---------------------------------------------------------------- read row cells
xcell00  bl   blb   wl14  vdd  vss  bitcell
xcell01  bl   blb   wl14  vdd  vss  bitcell
xcell02  bl   blb   wl14  vdd  vss  bitcell
xcell03  bl   blb   wl14  vdd  vss  bitcell
xcell04  bl   blb   wl14  vdd  vss  bitcell
xcell05  bl   blb   wl14  vdd  vss  bitcell
xcell06  bl   blb   wl14  vdd  vss  bitcell
xcell07  bl   blb   wl14  vdd  vss  bitcell
xcell08  bl   blb   wl14  vdd  vss  bitcell
xcell09  bl   blb   wl14  vdd  vss  bitcell
xcell10  bl   blb   wl14  vdd  vss  bitcell
xcell11  bl   blb   wl14  vdd  vss  bitcell
xcell12  bl   blb   wl14  vdd  vss  bitcell
xcell13  bl   blb   wl14  vdd  vss  bitcell
xcell14  bl   blb   wl14  vdd  vss  bitcell
xcell15  bl   blb   wl14  vdd  vss  bitcell

* ---------------------------------------------------------------- replica row cells
xrcell00 rbl  rblb  rwl   vdd  vss  replica_cell
xrcell01 rbl  rblb  rwl   vdd  vss  replica_cell
xrcell02 rbl  rblb  rwl   vdd  vss  replica_cell
xrcell03 rbl  rblb  rwl   vdd  vss  replica_cell
xrcell04 rbl  rblb  rwl   vdd  vss  replica_cell
xrcell05 rbl  rblb  rwl   vdd  vss  replica_cell
xrcell06 rbl  rblb  rwl   vdd  vss  replica_cell
xrcell07 rbl  rblb  rwl   vdd  vss  replica_cell
xrcell08 rbl  rblb  rwl   vdd  vss  replica_cell
xrcell09 rbl  rblb  rwl   vdd  vss  replica_cell
xrcell10 rbl  rblb  rwl   vdd  vss  replica_cell
xrcell11 rbl  rblb  rwl   vdd  vss  replica_cell
xrcell12 rbl  rblb  rwl   vdd  vss  replica_cell
xrcell13 rbl  rblb  rwl   vdd  vss  replica_cell
xrcell14 rbl  rblb  rwl   vdd  vss  replica_cell
xrcell15 rbl  rblb  rwl   vdd  vss  replica_cell
.ends wlgen_rows
