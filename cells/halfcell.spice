* ------------------------------------------------------------------------
* halfcell.spice  inverter and access device of the 6T cell
* ------------------------------------------------------------------------
* Junction areas are those of an inner cell of the drawn column, with the
* diffusions shared with the mirrored neighbour split between the two.
.subckt halfcell in out bl wl vdd vss
xpd out in  vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0555p ad=0.0563p ps=0.74u pd=0.71u  $ kit minimum; model/static_read.py asks ratio 0.40 at fast on a full rail, 0.20 at 184 mV underdrive, drawn 0.5
xpu out in  vdd vdd sg13_lv_pmos w=0.15u l=0.40u as=0.0555p ad=0.1005p ps=0.74u pd=1.34u  $ long for write margin at sf_cold and leakage
xax bl  wl  out vss sg13_lv_nmos w=0.30u l=0.13u as=0.0563p ad=0.057p  ps=0.71u pd=0.68u  $ read current, same leakage as 0.15 um
.ends halfcell
