// ------------------------------------------------------------------------------
// khalba_dc_loop_tb.sv  --  DC loop model against a known bit pattern
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// Prints "aux TIME VALUE" 2 ns before each rising clk edge. Reset ends
// before the third falling edge; the bit falls, and test mode comes and
// goes, 5 ns after rising edges 40, 60 and 70, as the retime moves d.
module dc_loop_tb;

    logic clk;
    logic rst_n;
    logic d;
    logic test_en;
    real  aux;

    khalba_dc_loop_model dc_loop (.clk, .rst_n, .d, .test_en, .aux);

    initial begin
        clk = 1'b0;
        forever #62.5 clk = ~clk;
    end

    initial begin
        rst_n   = 1'b0;
        d       = 1'b1;
        test_en = 1'b0;
        #300 rst_n = 1'b1;
        #(40 * 125 + 67.5 - 300) d = 1'b0;
        #(20 * 125) test_en = 1'b1;
        #(10 * 125) test_en = 1'b0;
        #(10 * 125) $finish;
    end

    always @(posedge clk) begin
        #123;
        $display("aux %0.3f %0.9g", $realtime, aux);
    end

endmodule
