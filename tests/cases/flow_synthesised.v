module sequencer(clk, rst_n, wlen, sae_en);
  input clk;
  input rst_n;
  output wlen;
  output sae_en;
  (* hdlname = "sense_window" *)
  (* kit_cell = 32'b00000000000000000000000000000001 *)
  (* src = "rtl/sequencer.sv:200.18" *)
  sg13g2_nor2_2 sense_window (
    .A(write),
    .B(sense_close),
    .Y(sae_en)
  );
  (* src = "rtl/sequencer.sv:135.5" *)
  sg13g2_dfrbpq_1 \s2$_DFF_PN0_  (
    .CLK(clk),
    .D(s3),
    .Q(s2),
    .RESET_B(reset_n)
  );
  (* hdlname = "step3" *)
  (* kit_cell = 32'b00000000000000000000000000000001 *)
  (* src = "rtl/sequencer.sv:133.15" *)
  sg13g2_dfrbp_1 step3 (
    .CLK(clk),
    .D(_00_),
    .Q(s3),
    .Q_N(step3_n),
    .RESET_B(reset_n)
  );
  (* hdlname = "wake_gate" *)
  (* kit_cell = 32'b00000000000000000000000000000001 *)
  (* src = "rtl/sequencer.sv:155.15" *)
  sg13g2_and2_1 wake_gate (
    .A(clk),
    .B(_03_),
    .X(wake_clk)
  );
  (* hdlname = "window_close" *)
  (* kit_cell = 32'b00000000000000000000000000000001 *)
  (* src = "rtl/sequencer.sv:199.18" *)
  sg13g2_nor2b_1 window_close (
    .A(s3),
    .B_N(s0),
    .Y(sense_close)
  );
  (* hdlname = "wordline_gate" *)
  (* kit_cell = 32'b00000000000000000000000000000001 *)
  (* src = "rtl/sequencer.sv:186.18" *)
  sg13g2_nor3_2 wordline_gate (
    .A(s0),
    .B(write_wait),
    .C(step3_n),
    .Y(wlen)
  );
  (* hdlname = "write_hold" *)
  (* kit_cell = 32'b00000000000000000000000000000001 *)
  (* src = "rtl/sequencer.sv:185.18" *)
  sg13g2_nor2b_1 write_hold (
    .A(s2),
    .B_N(write),
    .Y(write_wait)
  );
endmodule
