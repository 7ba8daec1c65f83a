* ------------------------------------------------------------------------
* wl_driver.spice  wordline driver inverter on the VWL rail
* ------------------------------------------------------------------------
* First cut. The PMOS body stays on VWL so the rail sets its threshold.
.subckt wl_driver in wl vwl vss
xp wl in vwl vwl sg13_lv_pmos w=1.0u l=0.13u
xn wl in vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends wl_driver
