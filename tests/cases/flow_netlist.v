module sequencer (clk,
    rst_n,
    wlen_n);
 input clk;
 input rst_n;
 output wlen_n;

 sg13g2_nor3_1 sense_gate (.A(clknet_1_1__leaf_clk),
    .B(step2_n),
    .C(s1),
    .Y(sense_clk));
 sg13g2_dfrbp_1 step2 (.RESET_B(net36),
    .D(s3),
    .Q(s2),
    .Q_N(step2_n),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_and2_1 wake_gate (.A(clknet_1_0__leaf_clk),
    .B(_03_),
    .X(wake_clk));
 sg13g2_nand2_1 wordline_gate (.Y(wlen_n),
    .A(s2),
    .B(wordline_allowed));
 sg13g2_dfrbpq_2 \s3$_DFF_PN0_  (.RESET_B(net35),
    .D(_00_),
    .Q(s3),
    .CLK(clknet_2_0__leaf_clk));
endmodule
