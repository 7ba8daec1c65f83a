// ------------------------------------------------------------------------
// sequencer.sv  macro cycle phases from a Johnson counter
// ------------------------------------------------------------------------
`timescale 1ps / 1ps

// ---------------------------------------------------------------- clock AND
// The ports carry the names of the kit's sg13g2_and2_1, so synthesis can
// retype the instance to that cell without a mapping file. Its NAND input
// stage holds still while B is low, so a stopped clock costs no power inside it.
module clock_and (
    input  logic A,
    input  logic B,
    output logic X
);
    assign X = A & B;
endmodule

// ---------------------------------------------------------------- wordline NOR
// Retyped to the kit's sg13g2_nor3_2, so that a read's wordline opens one
// gate after the flop of s3.
module wordline_nor (
    input  logic A,
    input  logic B,
    input  logic C,
    output logic Y
);
    assign Y = ~(A | B | C);
endmodule

// ---------------------------------------------------------------- phase NOR
// Retyped to the kit's sg13g2_nor2_2, so that the constraints can check
// the write flag at its pins.
module phase_nor (
    input  logic A,
    input  logic B,
    output logic Y
);
    assign Y = ~(A | B);
endmodule

// ---------------------------------------------------------------- hold NOR
// Retyped to the kit's sg13g2_nor2b_1, whose inverting input spares an
// inverter on the write flag ahead of the wordline NOR and on s0 ahead of
// the sense window.
module hold_nor (
    input  logic A,
    input  logic B_N,
    output logic Y
);
    assign Y = ~(A | ~B_N);
endmodule

// ---------------------------------------------------------------- step flop
// Retyped to the kit's sg13g2_dfrbp_1, whose Q_N gives the inverted counter
// bit with no inverter after it.
module step_flop (
    input  logic CLK,
    input  logic D,
    input  logic RESET_B,
    output logic Q,
    output logic Q_N
);
    always_ff @(posedge CLK or negedge RESET_B)
        if (!RESET_B) Q <= 1'b0;
        else          Q <= D;

    assign Q_N = ~Q;
endmodule

// ---------------------------------------------------------------- sequencer
module sequencer #(
    parameter int WAKE_CYCLES = 512
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic cs,
    input  logic we,
    output logic latch,
    output logic pre_n,
    output logic wlen,
    output logic sae_en,
    output logic wden,
    output logic ready
);
    localparam int WAKE_WIDTH = 11;

    // Wake-up state
    // An 11-bit XNOR shift register (x^11 + x^9 + 1, period 2047) counts the
    // clock periods, because a binary increment at 800 MHz missed setup at
    // the slow Liberty corner. It starts from zero. The match flop sets on
    // the edge after the register holds its state of WAKE_CYCLES - 2 shifts,
    // and READY on the next, the WAKE_CYCLES-th edge since reset.
    function automatic logic [WAKE_WIDTH-1:0] wake_state(int steps);
        logic [WAKE_WIDTH-1:0] state;
        state = '0;
        for (int step = 0; step < steps; step++)
            state = {state[WAKE_WIDTH-2:0], ~(state[10] ^ state[8])};
        return state;
    endfunction

    localparam logic [WAKE_WIDTH-1:0] WAKE_LAST = wake_state(WAKE_CYCLES - 2);

    logic       reset_n;
    logic       s3, s2, s1, s0;
    logic [3:0] step;
    logic       write;
    logic [WAKE_WIDTH-1:0] wake_count;
    logic       wake_match;
    logic       idle, launch, running;
    logic       wake_clk;
    logic       step3_n;
    logic       write_wait;
    logic       sense_close;

    assign reset_n = rst_n & ~pd;

    // Launch and run conditions
    // 0000 is both idle and the last step, so a request there launches the
    // next cycle back to back. No other Johnson state has s3 and s0 both low.
    assign idle    = ~step[3] & ~step[0];
    assign launch  = idle & cs & ready;
    assign running = ~idle | launch;

    // Johnson counter
    // The counter's flops take CLK directly. At idle (0000) every bit but s3
    // already shifts in a zero, so only s3's input takes the run condition,
    // and the counter holds at idle with no clock gate. A kit clock gate in
    // front of the flops cost 39 uW of its own at 800 MHz in back-to-back
    // cycles, since its latch and output stage switch at every edge. At
    // idle with CLK running the four flops draw their clock power instead,
    // which stopping CLK or raising PD removes.
    step_flop step3 (.CLK(clk), .D(~s0 & running), .RESET_B(reset_n), .Q(s3), .Q_N(step3_n));

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) {s2, s1, s0} <= 3'b000;
        else          {s2, s1, s0} <= {s3, s2, s1};

    assign step = {s3, s2, s1, s0};

    // Request flag
    // CS is held in the counter itself, so only WE needs storing. A latch
    // open at idle steps follows WE and closes when the launching edge moves
    // the counter, which costs no clock power. WE must therefore be held for
    // one clock-to-output of the counter after that edge.
    always_latch
        if (!reset_n)  write <= 1'b0;
        else if (idle) write <= we;

    // Wake-up count
    // A plain AND gates this clock to save a clock gate's power at every
    // clock edge. READY rises just after a rising edge and cuts that pulse
    // short, which is harmless: READY can only be cleared by reset, and the
    // count no longer matters once it is high.
    clock_and wake_gate (.A(clk), .B(~ready), .X(wake_clk));

    always_ff @(posedge wake_clk or negedge reset_n)
        if (!reset_n) begin
            wake_count <= '0;
            wake_match <= 1'b0;
            ready      <= 1'b0;
        end else begin
            wake_count <= {wake_count[WAKE_WIDTH-2:0], ~(wake_count[10] ^ wake_count[8])};
            wake_match <= wake_count == WAKE_LAST;
            if (wake_match) ready <= 1'b1;
        end

    // Phase decode
    // Each phase is decoded from counter bits of which only one moves per
    // step, so no phase can glitch. The write flag changes only at idle,
    // where s3 and s2 are low and every term but SAE_EN's is already low.
    assign pre_n  = step[3] | step[2];
    assign latch  = ~(step[3] | step[2]);
    assign wden   = step[3] & step[2] & write;

    // Wordline enable
    // A read's row opens as s3 rises at the launching edge, because its
    // address has been set up through the transparent latches and its
    // bitlines were precharged in steps 5 to 7, and precharge lets go at
    // that same edge. A write's row waits for s2, since the data latch only
    // closes at the launching edge. Both close as s0 rises, and a read's
    // row closes earlier in the periphery as SAE rises.
    // step3_n takes the kit NOR's C input, whose PMOS sits next to the
    // output, so the read's opening edge finds the other two already on.
    hold_nor     write_hold    (.A(step[2]), .B_N(write), .Y(write_wait));
    wordline_nor wordline_gate (.A(step[0]), .B(write_wait), .C(step3_n), .Y(wlen));

    // Sense enable
    // High at idle and through step 3 of a read. It follows WE while the
    // counter is idle, and it is the replica row's read flag, so WE must
    // settle early enough for SAE_EN to lead the read's wordline. SAE falls
    // with it at the step 4 edge and resets the sense amplifiers, whose
    // latches hold Q, before precharge starts at step 5.
    // It closes a step after WLEN, as s3 falls. Closing with WLEN as s0
    // rises raced the periphery's row gate, where sae_n rising first would
    // reopen the read row and the replica row. sense_close (steps 4 to 6)
    // takes s3 from the flop's Q, because a gate on step3_n slows the read
    // wordline's opening edge.
    hold_nor     window_close  (.A(step[3]), .B_N(step[0]), .Y(sense_close));
    phase_nor    sense_window  (.A(write), .B(sense_close), .Y(sae_en));
endmodule
