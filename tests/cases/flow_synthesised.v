module sequencer(clk, rst_n, wlen, sae_en);
  input clk;
  input rst_n;
  output wlen;
  output sae_en;
  (* hdlname = "sense_window" *)
  (* kit_cell = 32'b00000000000000000000000000000001 *)
  (* src = "rtl/sequencer.sv:171.16" *)
  sg13g2_nor2b_2 sense_window (
    .A(write),
    .B_N(s3),
    .Y(sae_en)
  );
  (* hdlname = "step2" *)
  (* kit_cell = 32'b00000000000000000000000000000001 *)
  (* src = "rtl/sequencer.sv:122.15" *)
  sg13g2_dfrbp_1 step2 (
    .CLK(clk),
    .D(s3),
    .Q(s2),
    .Q_N(step2_n),
    .RESET_B(reset_n)
  );
  (* src = "rtl/sequencer.sv:118.5" *)
  sg13g2_dfrbpq_1 \s3$_DFF_PN0_  (
    .CLK(clk),
    .D(_00_),
    .Q(s3),
    .RESET_B(reset_n)
  );
  (* hdlname = "wake_gate" *)
  (* kit_cell = 32'b00000000000000000000000000000001 *)
  (* src = "rtl/sequencer.sv:140.15" *)
  sg13g2_and2_1 wake_gate (
    .A(clk),
    .B(_03_),
    .X(wake_clk)
  );
  (* hdlname = "wordline_gate" *)
  (* kit_cell = 32'b00000000000000000000000000000001 *)
  (* src = "rtl/sequencer.sv:166.15" *)
  sg13g2_nor2_2 wordline_gate (
    .A(s0),
    .B(step2_n),
    .Y(wlen)
  );
endmodule
