// ------------------------------------------------------------------------
// sequencer_tb_broken.sv  testbench that does not compile
// ------------------------------------------------------------------------
`timescale 1ps / 1ps

module sequencer_tb;
    initial begin
        $display("failures = 0")
        $finish;
    end
endmodule
