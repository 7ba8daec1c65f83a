// ------------------------------------------------------------------------
// sequencer_cosim.sv  d_cosim wrapper with one vector each way
// ------------------------------------------------------------------------
`timescale 1ps / 1ps

// d_cosim hands the first node of a bridge list to the highest bit, so the
// concatenations below follow the node order of the SPICE instance.
module sequencer_cosim #(
    parameter int WAKE_CYCLES = 512
) (
    input  logic [4:0] pins_in,
    output logic [5:0] pins_out
);
    logic clk, rst_n, pd, cs, we;
    logic latch, pre_n, wlen, sae_en, wden, ready;

    assign {clk, rst_n, pd, cs, we} = pins_in;
    assign pins_out = {latch, pre_n, wlen, sae_en, wden, ready};

    sequencer #(.WAKE_CYCLES(WAKE_CYCLES)) core (
        .clk(clk), .rst_n(rst_n), .pd(pd), .cs(cs), .we(we),
        .latch(latch), .pre_n(pre_n), .wlen(wlen),
        .sae_en(sae_en), .wden(wden), .ready(ready)
    );
endmodule
