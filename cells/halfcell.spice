* ------------------------------------------------------------------------
* halfcell.spice  inverter and access device of the 6T cell
* ------------------------------------------------------------------------
* Diffusions shared with the mirrored neighbour (vss, vdd, bl contacts) and
* between pull-down and access (out) carry half of a 0.38 um contacted strip.
.subckt halfcell in out bl wl vdd vss
xpd out in  vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.029p ad=0.029p ps=0.68u pd=0.68u  $ kit minimum; model/static_read.py asks ratio 0.40 at fast on a full rail, 0.20 at 184 mV underdrive, drawn 0.5
xpu out in  vdd vdd sg13_lv_pmos w=0.15u l=0.40u as=0.029p ad=0.051p ps=0.68u pd=0.98u  $ long for write margin at sf_cold and leakage
xax bl  wl  out vss sg13_lv_nmos w=0.30u l=0.13u as=0.057p ad=0.057p ps=0.98u pd=0.98u  $ read current, same leakage as 0.15 um
.ends halfcell
