// ------------------------------------------------------------------------------
// khalba_retime_model.sv  --  bit retiming, test mux and DAC edge delay
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// The flip-flop takes the decision of the previous clock, because the
// comparator's own clock lags. d starts to move half a ramp before the
// measured zero crossing of the DAC current. +dac_shift_ns=X moves both DAC
// edges X ns later (earlier for X < 0).
module khalba_retime_model (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic comp,
    input  logic prbs,
    output logic bit_out,
    output logic d
);

    import khalba_model_pkg::*;

    real normal_ns;
    real test_ns;
    real normal_polarity;
    real test_polarity;
    logic test_bit;

    initial begin
        real half_ramp;
        real shift_ns;

        half_ramp       = 0.5 * lookup("rt_dac_edge_s") / 0.8;
        shift_ns        = override("dac_shift_ns=%f", 0.0);
        normal_ns       = (lookup("rt_dac_delay_s") - half_ramp) * 1e9 + shift_ns;
        test_ns         = (lookup("rt_test_delay_s") - half_ramp) * 1e9 + shift_ns;
        normal_polarity = lookup("rt_polarity");
        test_polarity   = lookup("rt_test_polarity");
        if (normal_ns < 0.0 || test_ns < 0.0)
            $fatal(1, "model: DAC edge before its clock edge (%0.3f, %0.3f ns)", normal_ns, test_ns);
        bit_out  = 1'b0;
        test_bit = 1'b0;
        d        = 1'b0;
    end

    // decision of the previous clock
    always @(posedge clk) begin
        logic taken;

        taken    = comp;
        bit_out <= taken;
        if (!test_en) begin
            #(normal_ns);
            d = (normal_polarity > 0.0) ? taken : !taken;
        end
    end

    // test bit on the falling edge
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_bit <= 1'b0;
        end else begin
            logic taken;

            taken     = prbs;
            test_bit <= taken;
            if (test_en) begin
                #(test_ns);
                d = (test_polarity > 0.0) ? taken : !taken;
            end
        end
    end

endmodule
