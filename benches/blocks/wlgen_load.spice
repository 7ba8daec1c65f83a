* ------------------------------------------------------------------------
* wlgen_load.spice  wordline drivers and one open row on VWL
* ------------------------------------------------------------------------
.subckt wlgen_load vwl sel vdd vss

* ---------------------------------------------------------------- driver inputs
vin_off  in_off  vss  {vdd}
rin_off  in_off  off  1k

* ---------------------------------------------------------------- closed rows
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
xdrv14  off  wl14  vwl  vss  wl_driver
xdrv15  off  wl15  vwl  vss  wl_driver

* 50 um of wordline x 0.2 fF/um
cw_wl01  wl01  vss  10f
cw_wl02  wl02  vss  10f
cw_wl03  wl03  vss  10f
cw_wl04  wl04  vss  10f
cw_wl05  wl05  vss  10f
cw_wl06  wl06  vss  10f
cw_wl07  wl07  vss  10f
cw_wl08  wl08  vss  10f
cw_wl09  wl09  vss  10f
cw_wl10  wl10  vss  10f
cw_wl11  wl11  vss  10f
cw_wl12  wl12  vss  10f
cw_wl13  wl13  vss  10f
cw_wl14  wl14  vss  10f
cw_wl15  wl15  vss  10f

* ---------------------------------------------------------------- open row
* The row opens while sel is low.
xdrv00  sel  wl00  vwl  vss  wl_driver
cw_wl00  wl00  vss  10f

* Bitlines held at VDD as after precharge
vbl   blsrc  vss  {vdd}
rbl   blsrc  bl   100
rblb  blsrc  blb  100
xcell00  bl  blb  wl00  vdd  vss  bitcell
xcell01  bl  blb  wl00  vdd  vss  bitcell
xcell02  bl  blb  wl00  vdd  vss  bitcell
xcell03  bl  blb  wl00  vdd  vss  bitcell
xcell04  bl  blb  wl00  vdd  vss  bitcell
xcell05  bl  blb  wl00  vdd  vss  bitcell
xcell06  bl  blb  wl00  vdd  vss  bitcell
xcell07  bl  blb  wl00  vdd  vss  bitcell
xcell08  bl  blb  wl00  vdd  vss  bitcell
xcell09  bl  blb  wl00  vdd  vss  bitcell
xcell10  bl  blb  wl00  vdd  vss  bitcell
xcell11  bl  blb  wl00  vdd  vss  bitcell
xcell12  bl  blb  wl00  vdd  vss  bitcell
xcell13  bl  blb  wl00  vdd  vss  bitcell
xcell14  bl  blb  wl00  vdd  vss  bitcell
xcell15  bl  blb  wl00  vdd  vss  bitcell
.ends wlgen_load
