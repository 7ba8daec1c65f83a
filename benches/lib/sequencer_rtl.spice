* ------------------------------------------------------------------------
* sequencer_rtl.spice  RTL sequencer co-simulated in Icarus
* ------------------------------------------------------------------------
* $ROOT is replaced with the project root by signoff, in included files as
* well as in the deck. Run make build first, which compiles both .vvp files.
* The d_cosim delay of 350 ps stands for the clock-to-output of the
* gate-level view at typical, so both views place the phases alike.

* ---------------------------------------------------------------- product
.subckt sequencer_rtl clk rst_n pd cs we latch pre_n wlen sae_en wden ready vddp vss
.model seq_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"] delay=350p

ain  [clk rst_n pd cs we] [d_clk d_rst_n d_pd d_cs d_we] seq_in
artl [d_clk d_rst_n d_pd d_cs d_we] [d_latch d_pre_n d_wlen d_sae_en d_wden d_ready] seq_rtl
aout [d_latch d_pre_n d_wlen d_sae_en d_wden d_ready] [b_latch b_pre_n b_wlen b_sae_en b_wden b_ready] seq_out

* The bridge outputs are ideal sources, so kit buffers on VDDP drive the pins
* as the output cells of the gate-level view do.
xlatch  latch  b_latch  vddp vss sg13g2_buf_1
xpre_n  pre_n  b_pre_n  vddp vss sg13g2_buf_1
xwlen   wlen   b_wlen   vddp vss sg13g2_buf_1
xsae_en sae_en b_sae_en vddp vss sg13g2_buf_1
xwden   wden   b_wden   vddp vss sg13g2_buf_1
xready  ready  b_ready  vddp vss sg13g2_buf_1
.ends sequencer_rtl

* ---------------------------------------------------------------- fast wake-up
.subckt sequencer_fastwake_rtl clk rst_n pd cs we latch pre_n wlen sae_en wden ready vddp vss
.model seq_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_fastwake_cosim.vvp"] delay=350p

ain  [clk rst_n pd cs we] [d_clk d_rst_n d_pd d_cs d_we] seq_in
artl [d_clk d_rst_n d_pd d_cs d_we] [d_latch d_pre_n d_wlen d_sae_en d_wden d_ready] seq_rtl
aout [d_latch d_pre_n d_wlen d_sae_en d_wden d_ready] [b_latch b_pre_n b_wlen b_sae_en b_wden b_ready] seq_out

xlatch  latch  b_latch  vddp vss sg13g2_buf_1
xpre_n  pre_n  b_pre_n  vddp vss sg13g2_buf_1
xwlen   wlen   b_wlen   vddp vss sg13g2_buf_1
xsae_en sae_en b_sae_en vddp vss sg13g2_buf_1
xwden   wden   b_wden   vddp vss sg13g2_buf_1
xready  ready  b_ready  vddp vss sg13g2_buf_1
.ends sequencer_fastwake_rtl
