module sequencer (clk,
    rst_n,
    wlen,
    sae_en);
 input clk;
 input rst_n;
 output wlen;
 output sae_en;

 sg13g2_nor2_2 sense_window (.A(write),
    .B(sense_close),
    .Y(sae_en));
 sg13g2_dfrbpq_1 \s2$_DFF_PN0_  (.RESET_B(net12),
    .D(s3),
    .Q(s2),
    .CLK(clk));
 sg13g2_dfrbp_1 step3 (.RESET_B(net12),
    .D(_00_),
    .Q(s3),
    .Q_N(step3_n),
    .CLK(clk));
 sg13g2_and2_1 wake_gate (.A(clk),
    .B(_03_),
    .X(wake_clk));
 sg13g2_nor2b_1 window_close (.A(s3),
    .B_N(s0),
    .Y(sense_close));
 sg13g2_nor3_2 wordline_gate (.A(s0),
    .B(write_wait),
    .C(step3_n),
    .Y(wlen));
 sg13g2_nor2b_1 write_hold (.A(s2),
    .B_N(write),
    .Y(write_wait));
endmodule
