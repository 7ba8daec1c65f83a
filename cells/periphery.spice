* ------------------------------------------------------------------------
* periphery.spice  header, generator, phase drivers and row decoder
* ------------------------------------------------------------------------
.subckt periphery a0 a1 a2 a3 trim0 trim1 trim2 pd ibias
+ seq_latch seq_pre_n seq_wlen seq_sae_en seq_wden
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ latch pre_n sae wden rwl rbl vdd vddp vss

* ---------------------------------------------------------------- supplies
xswitch pd vdd vddp vss power_switch
xgen    ibias trim0 trim1 trim2 pd vwl vdd vss wl_generator

* ---------------------------------------------------------------- phase drivers
* Kit buffers on VDDP, so they lose their supply in standby and PRE_N decays
* low, which leaves the precharge devices holding the bitlines at VDD.
xbuf_latch latch  seq_latch  vddp vss sg13g2_buf_4
xbuf_pre   pre_n  seq_pre_n  vddp vss sg13g2_buf_4
xbuf_wden  wden   seq_wden   vddp vss sg13g2_buf_4

* ---------------------------------------------------------------- read timing
* SAE comes from the replica bitline. The row gate closes every row as SAE
* rises, and in writes sae_n stays high, so WLEN_N follows the sequencer.
xtimer     rbl seq_sae_en sae sae_n vddp vss sense_timer
xgate_wlen wlen_n seq_wlen sae_n vddp vss sg13g2_nand2_2
xinv_read  read_n seq_sae_en vddp vss sg13g2_inv_1

* Phase lines across sixteen columns at the drawn pitch, estimated in
* benches/lib/array_loads.spice, which every deck that holds this cell
* includes. Each column's own part is in its extraction.
cw_latch latch  vss {c_phase_route}
cw_pre   pre_n  vss {c_phase_route}
cw_sae   sae    vss {c_phase_route}
cw_wden  wden   vss {c_phase_route}
cw_wlen  wlen_n vss 4f

* The replica row's route across the array to the replica column, held so
* that the row carries the heaviest row's wiring (array_loads.spice)
cw_rwl   rwl    vss {c_rwl_route}

* ---------------------------------------------------------------- decoder
xdecoder a0 a1 a2 a3 latch wlen_n read_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl vwl vddp vss row_decoder
.ends periphery
