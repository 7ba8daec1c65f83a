// ------------------------------------------------------------------------
// sequencer.sv  macro cycle phases from a gated Johnson counter
// ------------------------------------------------------------------------
`timescale 1ps / 1ps

// ---------------------------------------------------------------- clock gate
// The ports carry the names of the kit's sg13g2_lgcp_1, so synthesis can
// retype each instance to that cell without a mapping file.
module clock_gate (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);
    logic gate_latched;

    always_latch
        if (!CLK) gate_latched <= GATE;

    assign GCLK = CLK & gate_latched;
endmodule

// ---------------------------------------------------------------- clock AND
// Retyped to the kit's sg13g2_and2_1 in the same way. Its NAND input stage
// holds still while B is low, so a stopped clock costs no power inside it.
module clock_and (
    input  logic A,
    input  logic B,
    output logic X
);
    assign X = A & B;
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
    output logic wlen_n,
    output logic sae,
    output logic wden,
    output logic ready
);
    localparam int WAKE_WIDTH = 11;
    localparam logic [WAKE_WIDTH-1:0] WAKE_LAST = WAKE_WIDTH'(WAKE_CYCLES - 1);

    logic       reset_n;
    logic [3:0] step;
    logic       write;
    logic [WAKE_WIDTH-1:0] wake_count;
    logic       idle, launch, running;
    logic       step_clk, wake_clk;

    assign reset_n = rst_n & ~pd;

    // Launch and run conditions
    // 0000 is both idle and the last step, so a request there launches the
    // next cycle back to back. No other Johnson state has s3 and s0 both low.
    assign idle    = ~step[3] & ~step[0];
    assign launch  = idle & cs & ready;
    assign running = ~idle | launch;

    // Johnson counter
    clock_gate step_gate (.CLK(clk), .GATE(running), .GCLK(step_clk));

    always_ff @(posedge step_clk or negedge reset_n)
        if (!reset_n) step <= 4'b0000;
        else          step <= {~step[0], step[3:1]};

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
            ready      <= 1'b0;
        end else begin
            wake_count <= wake_count + 1'b1;
            if (wake_count == WAKE_LAST) ready <= 1'b1;
        end

    // Phase decode
    // Each phase is one gate on two counter bits, of which only one moves per
    // step, so no phase can glitch. The write flag only changes while s2 is
    // low, where every term that uses it is already low.
    assign pre_n  = step[3] | step[2];
    assign latch  = ~(step[3] | step[2]);
    assign wlen_n = ~(step[2] & (write ? ~step[0] : ~step[1]));
    assign sae    = step[3] & step[1] & ~write;
    assign wden   = step[3] & step[2] & write;
endmodule
