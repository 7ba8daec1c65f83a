module sequencer (clk,
    ready);
 input clk;
 output ready;

 wire _08_;

 sg13g2_a21oi_2 _15_ (.Y(_08_),
    .A1(ready),
    .A2(clk),
    .B1(clk));
 sg13g2_inv_1 clkload0 (.A(clk));
 sg13g2_dfrbpq_1 \wake_count[0]$_DFF_PN0_  (.RESET_B(clk),
    .D(_08_),
    .Q(ready),
    .CLK(clk));
 sg13g2_nor3_2 wordline_gate (.A(clk),
    .B(_08_),
    .C(clk),
    .Y(ready));
endmodule
