* ------------------------------------------------------------------------
* single_read.spice  stimulus and loads of one read of row 14
* ------------------------------------------------------------------------
* The periphery as built (generator, header, row decoder with its replica
* row, sense timer and phase buffers) reads row 14, an interior row with
* the most wiring, beside the replica column. The sequencer's outputs come
* from sources through kit buf_1 cells, and the other fifteen columns are
* the cell on the open row, the bitlines and the SAE gates that each one
* hangs on the lines.

* ---------------------------------------------------------------- other columns
* One of the 15 other columns as the open row and SAE see it, with the drawn
* column's wiring (benches/lib/array_loads.spice). The access devices of the
* 15 closed cells load each bitline as one device of 15 fingers with their
* drain junctions.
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
xrl        vddp sae vddp vddp sg13_lv_pmos w=1.0u l=0.13u
xrr        vddp sae vddp vddp sg13_lv_pmos w=1.0u l=0.13u
xrdl       vddp sae vddp vddp sg13_lv_pmos w=0.5u l=0.13u
xrdr       vddp sae vddp vddp sg13_lv_pmos w=0.5u l=0.13u
.ends column_edge

* ---------------------------------------------------------------- supplies
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vpd     pd_src  0 0
rpd     pd_src  pd 100
.csparam half = {vdd/2}

* ---------------------------------------------------------------- bias and trim
xbias ibias_src bias_source
vbias ibias_src ibias 0
xtrim trim0 trim1 trim2 trim_pins

* ---------------------------------------------------------------- sequencer outputs
* LATCH closes on word 14 at 0.4 ns, precharge lets go and SAE_EN rises at
* 0.5 ns, and WLEN opens the rows at 1.5 ns. SAE_EN falls at 4 ns, after the
* read.
vlatch  latch_src 0 pwl(0 {vdd} 0.4n {vdd} 0.45n 0)
vpre    pre_src   0 pwl(0 0 0.5n 0 0.55n {vdd})
vsen    sen_src   0 pwl(0 0 0.5n 0 0.55n {vdd} 4n {vdd} 4.05n 0)
vwlen   wlen_src  0 pwl(0 0 1.5n 0 1.55n {vdd})
xseq_latch seq_latch latch_src vddp 0 sg13g2_buf_1
xseq_pre   seq_pre_n pre_src   vddp 0 sg13g2_buf_1
xseq_sen   seq_sae_en sen_src  vddp 0 sg13g2_buf_1
xseq_wlen  seq_wlen  wlen_src  vddp 0 sg13g2_buf_1
xseq_wden  seq_wden  0         vddp 0 sg13g2_buf_1
va0 a0_src 0 0
va1 a1_src 0 {vdd}
va2 a2_src 0 {vdd}
va3 a3_src 0 {vdd}
ra0 a0_src a0 100
ra1 a1_src a1 100
ra2 a2_src a2 100
ra3 a3_src a3 100
rdata   d 0 1k

* ---------------------------------------------------------------- periphery and replica
xperiphery a0 a1 a2 a3 trim0 trim1 trim2 pd ibias
+ seq_latch seq_pre_n seq_wlen seq_sae_en seq_wden
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ latch pre_n sae wden rwl rbl vdd vddp 0 periphery
xreplica rwl pre_n rbl vdd 0 replica_column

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

* ---------------------------------------------------------------- closed rows
* the other fifteen columns' access gates and wiring
cw_wl0  wl0  0 {15 * (c_wl_edge + c_wl_gates)}
cw_wl1  wl1  0 {15 * (c_wl_inner + c_wl_gates)}
cw_wl2  wl2  0 {15 * (c_wl_inner + c_wl_gates)}
cw_wl3  wl3  0 {15 * (c_wl_inner + c_wl_gates)}
cw_wl4  wl4  0 {15 * (c_wl_inner + c_wl_gates)}
cw_wl5  wl5  0 {15 * (c_wl_inner + c_wl_gates)}
cw_wl6  wl6  0 {15 * (c_wl_inner + c_wl_gates)}
cw_wl7  wl7  0 {15 * (c_wl_inner + c_wl_gates)}
cw_wl8  wl8  0 {15 * (c_wl_inner + c_wl_gates)}
cw_wl9  wl9  0 {15 * (c_wl_inner + c_wl_gates)}
cw_wl10 wl10 0 {15 * (c_wl_inner + c_wl_gates)}
cw_wl11 wl11 0 {15 * (c_wl_inner + c_wl_gates)}
cw_wl12 wl12 0 {15 * (c_wl_inner + c_wl_gates)}
cw_wl13 wl13 0 {15 * (c_wl_inner + c_wl_gates)}
cw_wl15 wl15 0 {15 * (c_wl_edge + c_wl_gates)}
