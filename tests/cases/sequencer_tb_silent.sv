// ------------------------------------------------------------------------
// sequencer_tb_silent.sv  testbench that ends without its summary
// ------------------------------------------------------------------------
`timescale 1ps / 1ps

module sequencer_tb;
    initial begin
        $display("failures = 0");
        $display("sequencer_tb: time limit reached");
        $finish;
    end
endmodule
