* ------------------------------------------------------------------------
* bomreadguard_core.spice  periphery and sixteen columns
* ------------------------------------------------------------------------
* The sequencer is not inside: bomreadguard adds its gate-level view, and the
* function benches add its RTL view through d_cosim on the seq_* pins.
.subckt bomreadguard_core a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ trim0 trim1 trim2 pd ibias
+ seq_latch seq_pre_n seq_wlen seq_sae_en seq_wden vdd vddp vss

xperiphery a0 a1 a2 a3 trim0 trim1 trim2 pd ibias
+ seq_latch seq_pre_n seq_wlen seq_sae_en seq_wden
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ latch pre_n sae wden rwl rbl vdd vddp vss periphery

* ---------------------------------------------------------------- replica column
* At the far end of the rows, beside column 15
xreplica rwl pre_n rbl vdd vss replica_column

* ---------------------------------------------------------------- columns
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae wden latch d0 q0 vdd vddp vss column
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae wden latch d1 q1 vdd vddp vss column
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae wden latch d2 q2 vdd vddp vss column
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae wden latch d3 q3 vdd vddp vss column
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae wden latch d4 q4 vdd vddp vss column
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae wden latch d5 q5 vdd vddp vss column
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae wden latch d6 q6 vdd vddp vss column
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae wden latch d7 q7 vdd vddp vss column
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae wden latch d8 q8 vdd vddp vss column
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae wden latch d9 q9 vdd vddp vss column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae wden latch d10 q10 vdd vddp vss column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae wden latch d11 q11 vdd vddp vss column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae wden latch d12 q12 vdd vddp vss column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae wden latch d13 q13 vdd vddp vss column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae wden latch d14 q14 vdd vddp vss column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae wden latch d15 q15 vdd vddp vss column
.ends bomreadguard_core
