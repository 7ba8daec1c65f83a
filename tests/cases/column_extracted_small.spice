* column_extracted_small.spice  a short extracted column for the model's tests
.subckt other a b
Cw0 a b 5f
.ends other
.subckt column wl0 wl1 pre_n sae wden latch d q vdd vddp vss
X0 bl wl0 xcell0_q vss sg13_lv_nmos w=0.3u l=0.13u
X1 xcell1_q wl1 bl vss sg13_lv_nmos w=0.3u l=0.13u
+ pre_layout=0
Cw0 bl blb 3e-16
Cw1 vss bl 2f
Cw2 bl wl1 1.5e-15
Cw3 blb vss 9f
Cw4 wl1 vss 0.5f
.ends column
