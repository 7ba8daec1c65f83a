module sequencer(clk, rst_n, wlen, sae_en);
  input clk;
  input rst_n;
  output wlen;
  output sae_en;
  (* hdlname = "sense_window" *)
  (* kit_cell = 32'b00000000000000000000000000000001 *)
  (* src = "rtl/sequencer.sv:192.18" *)
  sg13g2_nor2_2 sense_window (
    .A(write),
    .B(s0),
    .Y(sae_en)
  );
  (* src = "rtl/sequencer.sv:133.5" *)
  sg13g2_dfrbpq_1 \s2$_DFF_PN0_  (
    .CLK(clk),
    .D(s3),
    .Q(s2),
    .RESET_B(reset_n)
  );
  (* hdlname = "step3" *)
  (* kit_cell = 32'b00000000000000000000000000000001 *)
  (* src = "rtl/sequencer.sv:131.15" *)
  sg13g2_dfrbp_1 step3 (
    .CLK(clk),
    .D(_00_),
    .Q(s3),
    .Q_N(step3_n),
    .RESET_B(reset_n)
  );
  (* hdlname = "wake_gate" *)
  (* kit_cell = 32'b00000000000000000000000000000001 *)
  (* src = "rtl/sequencer.sv:153.15" *)
  sg13g2_and2_1 wake_gate (
    .A(clk),
    .B(_03_),
    .X(wake_clk)
  );
  (* hdlname = "wordline_gate" *)
  (* kit_cell = 32'b00000000000000000000000000000001 *)
  (* src = "rtl/sequencer.sv:184.18" *)
  sg13g2_nor3_2 wordline_gate (
    .A(s0),
    .B(write_wait),
    .C(step3_n),
    .Y(wlen)
  );
  (* hdlname = "write_hold" *)
  (* kit_cell = 32'b00000000000000000000000000000001 *)
  (* src = "rtl/sequencer.sv:183.18" *)
  sg13g2_nor2b_1 write_hold (
    .A(s2),
    .B_N(write),
    .Y(write_wait)
  );
endmodule
