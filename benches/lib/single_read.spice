* ------------------------------------------------------------------------
* single_read.spice  stimulus and loads of one read of row 14
* ------------------------------------------------------------------------
* The phase edges come from sources through the kit cells that drive them in
* the macro. SAE is launched sense_delay after the row, which places SAE's
* 50% point 0.26 ns after the wordline's at slow. column_read must show at
* least 0.05 ns more, the range of the CLK high time.
.param sense_delay = -0.05n

* ---------------------------------------------------------------- other columns
* One of the 15 other columns as the open row and SAE see it: its cell on
* the row with its precharged bitlines and the SAE gates of its amplifier,
* with the drawn column's wiring (benches/lib/array_loads.spice). The access
* devices of the 15 closed cells load each bitline as one device of 15
* fingers with their drain junctions.
.subckt column_edge wl pre_n sae vdd vddp vss
xcell      bl blb wl vdd vss bitcell
xprecharge bl blb pre_n vdd precharge
xclosed    bl  vss vss vss sg13_lv_nmos w=4.5u l=0.13u ng=15 ad=0.855p pd=10.2u as=0.844p ps=10.65u
xclosedb   blb vss vss vss sg13_lv_nmos w=4.5u l=0.13u ng=15 ad=0.855p pd=10.2u as=0.844p ps=10.65u
cw_wl      wl   vss {c_wl_inner}
cw_bl      bl   vss {c_bl_wire}
cw_blb     blb  vss {c_blb_wire}
cw_pre     pre_n vss {c_pre_column}
cw_sae     sae  vss {c_sae_column}
xtail      vss  sae vss  vss  sg13_lv_nmos w=2.0u l=0.13u
xrl        vddp sae vddp vddp sg13_lv_pmos w=2.0u l=0.13u
xrr        vddp sae vddp vddp sg13_lv_pmos w=2.0u l=0.13u
xrdl       vddp sae vddp vddp sg13_lv_pmos w=1.0u l=0.13u
xrdr       vddp sae vddp vddp sg13_lv_pmos w=1.0u l=0.13u
.ends column_edge

* ---------------------------------------------------------------- supplies
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vpd     pd_src  0 0
rpd     pd_src  pd 100
xswitch pd vdd vddp 0 power_switch
.csparam half = {vdd/2}

* ---------------------------------------------------------------- wordline rail
xbias ibias_src bias_source
vbias ibias_src ibias 0
xtrim trim0 trim1 trim2 trim_pins
xgen  ibias trim0 trim1 trim2 pd vwl vdd 0 wl_generator

* ---------------------------------------------------------------- wordlines
* Row 14, an interior row with the most wiring, opens through the decoder's
* last VDDP inverter and its driver. The other rows are held closed by their
* own drivers.
vrow    row_src 0 pwl(0 0 1.5n 0 1.55n {vdd})
rrow    row_src row14 200
xrow_p  wlb14 row14 vddp vddp sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xrow_n  wlb14 row14 0    0    sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=1.58u pd=3.08u
xdrv14  wlb14 wl14 vwl 0 wl_driver
xhold0   vddp  wl0   vwl 0 wl_driver
xhold1   vddp  wl1   vwl 0 wl_driver
xhold2   vddp  wl2   vwl 0 wl_driver
xhold3   vddp  wl3   vwl 0 wl_driver
xhold4   vddp  wl4   vwl 0 wl_driver
xhold5   vddp  wl5   vwl 0 wl_driver
xhold6   vddp  wl6   vwl 0 wl_driver
xhold7   vddp  wl7   vwl 0 wl_driver
xhold8   vddp  wl8   vwl 0 wl_driver
xhold9   vddp  wl9   vwl 0 wl_driver
xhold10  vddp  wl10  vwl 0 wl_driver
xhold11  vddp  wl11  vwl 0 wl_driver
xhold12  vddp  wl12  vwl 0 wl_driver
xhold13  vddp  wl13  vwl 0 wl_driver
xhold15  vddp  wl15  vwl 0 wl_driver

* ---------------------------------------------------------------- phase lines
* Each phase leaves the sequencer through a buf_1 and reaches the columns
* through its periphery buffer, as in the macro.
vpre    pre_src 0 pwl(0 0 0.5n 0 0.55n {vdd})
xpre1   pre_seq pre_src vddp 0 sg13g2_buf_1
xpre4   pre_n   pre_seq vddp 0 sg13g2_buf_4
cw_pre  pre_n   0 {c_phase_route}
vsae    sae_src 0 pwl(0 0 {1.5n + sense_delay} 0 {1.55n + sense_delay} {vdd})
xsae1   sae_seq sae_src vddp 0 sg13g2_buf_1
xsae4   sae     sae_seq vddp 0 sg13g2_buf_4
cw_sae  sae     0 {c_phase_route}
rwden   wden 0 1k
rlatch  latch 0 1k
rdata   d 0 1k

* ---------------------------------------------------------------- other columns on the row
xedge0  wl14 pre_n sae vdd vddp 0 column_edge
xedge1  wl14 pre_n sae vdd vddp 0 column_edge
xedge2  wl14 pre_n sae vdd vddp 0 column_edge
xedge3  wl14 pre_n sae vdd vddp 0 column_edge
xedge4  wl14 pre_n sae vdd vddp 0 column_edge
xedge5  wl14 pre_n sae vdd vddp 0 column_edge
xedge6  wl14 pre_n sae vdd vddp 0 column_edge
xedge7  wl14 pre_n sae vdd vddp 0 column_edge
xedge8  wl14 pre_n sae vdd vddp 0 column_edge
xedge9  wl14 pre_n sae vdd vddp 0 column_edge
xedge10 wl14 pre_n sae vdd vddp 0 column_edge
xedge11 wl14 pre_n sae vdd vddp 0 column_edge
xedge12 wl14 pre_n sae vdd vddp 0 column_edge
xedge13 wl14 pre_n sae vdd vddp 0 column_edge
xedge14 wl14 pre_n sae vdd vddp 0 column_edge
