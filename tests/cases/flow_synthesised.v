module sequencer(clk, rst_n, wlen_n);
  input clk;
  input rst_n;
  output wlen_n;
  (* hdlname = "sense_gate" *)
  (* kit_cell = 32'b00000000000000000000000000000001 *)
  (* src = "rtl/sequencer.sv:160.16" *)
  sg13g2_nor3_1 sense_gate (
    .A(clk),
    .B(step2_n),
    .C(s1),
    .Y(sense_clk)
  );
  (* hdlname = "step2" *)
  (* kit_cell = 32'b00000000000000000000000000000001 *)
  (* src = "rtl/sequencer.sv:123.15" *)
  sg13g2_dfrbp_1 step2 (
    .CLK(clk),
    .D(s3),
    .Q(s2),
    .Q_N(step2_n),
    .RESET_B(reset_n)
  );
  (* src = "rtl/sequencer.sv:112.5" *)
  sg13g2_dfrbpq_1 \s3$_DFF_PN0_  (
    .CLK(clk),
    .D(_00_),
    .Q(s3),
    .RESET_B(reset_n)
  );
  (* hdlname = "wake_gate" *)
  (* kit_cell = 32'b00000000000000000000000000000001 *)
  (* src = "rtl/sequencer.sv:141.15" *)
  sg13g2_and2_1 wake_gate (
    .A(clk),
    .B(_03_),
    .X(wake_clk)
  );
  (* hdlname = "wordline_gate" *)
  (* kit_cell = 32'b00000000000000000000000000000001 *)
  (* src = "rtl/sequencer.sv:173.16" *)
  sg13g2_nand2_1 wordline_gate (
    .A(s2),
    .B(wordline_allowed),
    .Y(wlen_n)
  );
endmodule
