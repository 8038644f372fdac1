// ------------------------------------------------------------------------------
// khalba_dc_loop_model.sv  --  low-passed DAC drive into the comparator
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// tau aux' = (+-dcl_v) - aux, shorted in test mode
module khalba_dc_loop_model (
    input  logic tick,
    input  logic d,
    input  logic test_en,
    output real  aux
);

    import khalba_model_pkg::*;

    real level;
    real share;
    real state;

    initial begin
        level = lookup("dcl_v");
        share = 1.0 - $exp(-STEP_S / lookup("dcl_tau_s"));
        state = 0.0;
        aux   = 0.0;
    end

    always @(posedge tick) begin
        if (test_en) state = 0.0;
        else         state = state + share * ((d ? level : -level) - state);
        aux <= state;
    end

endmodule
