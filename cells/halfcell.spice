* ------------------------------------------------------------------------
* halfcell.spice  inverter and access device of the 6T cell
* ------------------------------------------------------------------------
* First cut, sizes to be set by the static read model
.subckt halfcell in out bl wl vdd vss
xpd out in vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.060p ad=0.045p ps=1.0u pd=0.6u
xpu out in vdd vdd sg13_lv_pmos w=0.15u l=0.30u as=0.045p ad=0.030p ps=0.9u pd=0.5u
xax bl  wl out vss sg13_lv_nmos w=0.30u l=0.13u as=0.045p ad=0.045p ps=0.6u pd=0.6u
.ends halfcell
