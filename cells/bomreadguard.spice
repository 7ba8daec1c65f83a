* ------------------------------------------------------------------------
* bomreadguard.spice  the macro with its gate-level sequencer
* ------------------------------------------------------------------------
* sequencer is the built netlist build/gl/sequencer.spice (make build)
.subckt bomreadguard clk rst_n cs we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ ready trim0 trim1 trim2 pd ibias vdd vss
xcore a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ trim0 trim1 trim2 pd ibias
+ seq_latch seq_pre_n seq_wlen seq_sae_en seq_wden vdd vddp vss bomreadguard_core
xsequencer clk rst_n pd cs we seq_latch seq_pre_n seq_wlen seq_sae_en seq_wden ready vddp vss sequencer
.ends bomreadguard
