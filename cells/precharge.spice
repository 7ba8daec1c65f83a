* ------------------------------------------------------------------------
* precharge.spice  bitline precharge and equaliser
* ------------------------------------------------------------------------
.subckt precharge bl blb pre_n vdd
xpbl  bl  pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.11p ad=0.20p ps=1.58u pd=1.88u  $ full swing back in one step at slow, small load on PRE_N
xpblb blb pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.11p ad=0.20p ps=1.58u pd=1.88u  $ vdd diffusion shared with xpbl
xeq   bl  pre_n blb vdd sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u  $ equalises within the restore time
.ends precharge
