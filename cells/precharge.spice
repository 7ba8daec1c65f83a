* ------------------------------------------------------------------------
* precharge.spice  bitline precharge and equaliser
* ------------------------------------------------------------------------
.subckt precharge bl blb pre_n vdd
xpbl  bl  pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.19p ad=0.34p ps=2.38u pd=2.68u  $ full swing back in one step at slow
xpblb blb pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.19p ad=0.34p ps=2.38u pd=2.68u  $ vdd diffusion shared with xpbl
xeq   bl  pre_n blb vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ equalises within the restore time
.ends precharge
