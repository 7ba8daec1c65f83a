module sequencer (clk,
    rst_n,
    wlen,
    sae_en);
 input clk;
 input rst_n;
 output wlen;
 output sae_en;

 sg13g2_nor2b_2 sense_window (.A(write),
    .B_N(s3),
    .Y(sae_en));
 sg13g2_dfrbp_1 step2 (.RESET_B(net10),
    .D(s3),
    .Q(s2),
    .Q_N(step2_n),
    .CLK(clk));
 sg13g2_and2_1 wake_gate (.A(clk),
    .B(_03_),
    .X(wake_clk));
 sg13g2_nor2_2 wordline_gate (.A(s0),
    .B(step2_n),
    .Y(wlen));
 sg13g2_dfrbpq_1 \s3$_DFF_PN0_  (.RESET_B(net10),
    .D(_00_),
    .Q(s3),
    .CLK(clk));
endmodule
