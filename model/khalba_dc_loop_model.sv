// ------------------------------------------------------------------------------
// khalba_dc_loop_model.sv  --  integrating DC loop, one step a clock
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// aux moves by dcl_step_v on each falling clk edge with d high, and by
// -dcl_step_v with d low, between dcl_low_v and dcl_high_v. It is held in
// test mode and goes back to dcl_start_v while rst_n is low.
module khalba_dc_loop_model (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    input  logic test_en,
    output real  aux
);

    import khalba_model_pkg::*;

    real start;
    real step;
    real low;
    real high;

    initial begin
        start = lookup("dcl_start_v");
        step  = lookup("dcl_step_v");
        low   = lookup("dcl_low_v");
        high  = lookup("dcl_high_v");
        if (!(low < high) || start < low || start > high)
            $fatal(1, "model: DC loop start %g V outside %g to %g V", start, low, high);
        aux = start;
    end

    always @(negedge clk or negedge rst_n) begin
        real next;

        if (!rst_n) begin
            aux = start;
        end else if (!test_en) begin
            next = aux + (d ? step : -step);
            if (next < low)  next = low;
            if (next > high) next = high;
            aux = next;
        end
    end

endmodule
