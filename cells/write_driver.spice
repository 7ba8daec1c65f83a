* ------------------------------------------------------------------------
* write_driver.spice  data latch and bitline pull-downs
* ------------------------------------------------------------------------
* D drives only the gates of a clocked inverter, so the pin sees no channel.
* The restore PMOS devices sit on VDD, because VDDP collapses in standby while
* the bitlines stay at VDD.
.subckt write_driver d latch wden bl blb vddp vdd vss

* ---------------------------------------------------------------- latch complement
xlp    latch_n latch   vddp    vddp sg13_lv_pmos w=0.45u l=0.13u as=0.15p ad=0.15p ps=1.58u pd=1.58u
xln    latch_n latch   vss     vss  sg13_lv_nmos w=0.30u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* ---------------------------------------------------------------- data latch
* Transparent while LATCH is high
xip1   in_p    d       vddp    vddp sg13_lv_pmos w=0.45u l=0.13u as=0.15p ad=0.09p ps=1.58u pd=1.28u
xip2   data_n  latch_n in_p    vddp sg13_lv_pmos w=0.45u l=0.13u as=0.09p ad=0.15p ps=1.28u pd=1.58u
xin2   data_n  latch   in_n    vss  sg13_lv_nmos w=0.30u l=0.13u as=0.06p ad=0.10p ps=0.98u pd=1.28u
xin1   in_n    d       vss     vss  sg13_lv_nmos w=0.30u l=0.13u as=0.10p ad=0.06p ps=1.28u pd=0.98u

* Holding while LATCH is low
xdp    data    data_n  vddp    vddp sg13_lv_pmos w=0.90u l=0.13u as=0.31p ad=0.31p ps=2.48u pd=2.48u  $ drives two pull-down gates
xdn    data    data_n  vss     vss  sg13_lv_nmos w=0.60u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xfp1   fb_p    data    vddp    vddp sg13_lv_pmos w=0.30u l=0.13u as=0.10p ad=0.06p ps=1.28u pd=0.98u  $ weak keeper
xfp2   data_n  latch   fb_p    vddp sg13_lv_pmos w=0.30u l=0.13u as=0.06p ad=0.10p ps=0.98u pd=1.28u
xfn2   data_n  latch_n fb_n    vss  sg13_lv_nmos w=0.20u l=0.13u as=0.04p ad=0.07p ps=0.78u pd=1.08u
xfn1   fb_n    data    vss     vss  sg13_lv_nmos w=0.20u l=0.13u as=0.07p ad=0.04p ps=1.08u pd=0.78u

* ---------------------------------------------------------------- pull-downs
* WDEN and D pull blb low, WDEN and not D pull bl low
xbl    bl      data_n  bl_mid  vss  sg13_lv_nmos w=1.5u l=0.13u as=0.29p ad=0.51p ps=3.38u pd=3.68u  $ bitline below 50 mV in half a step at slow
xblf   bl_mid  wden    vss     vss  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.29p ps=3.68u pd=3.38u
xblb   blb     data    blb_mid vss  sg13_lv_nmos w=1.5u l=0.13u as=0.29p ad=0.51p ps=3.38u pd=3.68u
xblbf  blb_mid wden    vss     vss  sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.29p ps=3.68u pd=3.38u

* ---------------------------------------------------------------- restore
xrbl   bl      blb     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u  $ holds the far line, small against the pull-down
xrblb  blb     bl      vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
.ends write_driver
