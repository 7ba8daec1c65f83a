* ------------------------------------------------------------------------
* routed_cells_extra.spice  gate-level netlist on kit cells
* ------------------------------------------------------------------------
.subckt sequencer clk ready vddp vss
xantenna_1 ready vddp vss sg13g2_antennanp
x_15_ n_08_ ready clk clk vddp vss sg13g2_a21oi_2
xclkload0 nc_clkload0_y clk vddp vss sg13g2_inv_1
xclkbuf_0_clk clknet_0_clk clk vddp vss sg13g2_buf_2
xwordline_gate ready clk n_08_ clk vddp vss sg13g2_nor3_2
xwake_count_0___dff_pn0_ ready clk n_08_ clk vddp vss sg13g2_dfrbpq_1
* ---------------------------------------------------------------- wire capacitance
cspef_clk clk vss 11.2946f
.ends sequencer
