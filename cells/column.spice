* ------------------------------------------------------------------------
* column.spice  sixteen cells with their column periphery
* ------------------------------------------------------------------------
.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wden latch d q vdd vddp vss

* ---------------------------------------------------------------- cells
xcell0  bl blb wl0  vdd vss bitcell
xcell1  bl blb wl1  vdd vss bitcell
xcell2  bl blb wl2  vdd vss bitcell
xcell3  bl blb wl3  vdd vss bitcell
xcell4  bl blb wl4  vdd vss bitcell
xcell5  bl blb wl5  vdd vss bitcell
xcell6  bl blb wl6  vdd vss bitcell
xcell7  bl blb wl7  vdd vss bitcell
xcell8  bl blb wl8  vdd vss bitcell
xcell9  bl blb wl9  vdd vss bitcell
xcell10 bl blb wl10 vdd vss bitcell
xcell11 bl blb wl11 vdd vss bitcell
xcell12 bl blb wl12 vdd vss bitcell
xcell13 bl blb wl13 vdd vss bitcell
xcell14 bl blb wl14 vdd vss bitcell
xcell15 bl blb wl15 vdd vss bitcell

* ---------------------------------------------------------------- periphery
xprecharge bl blb pre_n vdd precharge
xsense     bl blb sae q vddp vss sense_amp
xwrite     d latch wden bl blb vddp vdd vss write_driver

* ---------------------------------------------------------------- wire loads
* Bitlines run 16 cells of 1.2 um and 15 um of periphery on Metal2, and each
* wordline and phase line crosses one 2.5 um column pitch, all at 0.2 fF/um.
cw_bl    bl    vss 6.8f
cw_blb   blb   vss 6.8f
cw_pre_n pre_n vss 0.5f
cw_sae   sae   vss 0.5f
cw_wden  wden  vss 0.5f
cw_latch latch vss 0.5f
cw_wl0  wl0   vss 0.5f
cw_wl1  wl1   vss 0.5f
cw_wl2  wl2   vss 0.5f
cw_wl3  wl3   vss 0.5f
cw_wl4  wl4   vss 0.5f
cw_wl5  wl5   vss 0.5f
cw_wl6  wl6   vss 0.5f
cw_wl7  wl7   vss 0.5f
cw_wl8  wl8   vss 0.5f
cw_wl9  wl9   vss 0.5f
cw_wl10 wl10  vss 0.5f
cw_wl11 wl11  vss 0.5f
cw_wl12 wl12  vss 0.5f
cw_wl13 wl13  vss 0.5f
cw_wl14 wl14  vss 0.5f
cw_wl15 wl15  vss 0.5f
.ends column
