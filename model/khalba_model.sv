// ------------------------------------------------------------------------------
// khalba_model.sv  --  real-number model of the KHALBA loop
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// vin is the differential input at the sources; the input current reaches the
// summing nodes through one leg's resistance, source included
module khalba_model (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic prbs,
    input  real  vin,
    output logic comp,
    output logic bit_out,
    output real  sense
);

    import khalba_model_pkg::*;

    logic tick;
    logic d;
    real  leg;
    real  i_dac;
    real  dac_slope;
    real  i_sum;
    real  vdp;
    real  vdn;
    real  im;
    real  i_sense;
    real  aux;
    real  amplifier;
    real  kick;

    // analog time step, rising on every whole nanosecond
    initial begin
        tick = 1'b1;
        forever begin
            #(STEP_NS / 2.0) tick = 1'b0;
            #(STEP_NS / 2.0) tick = 1'b1;
        end
    end

    initial leg = lookup("leg_ohm");

    // sense outputs, with the comparator's kickback on them
    assign sense = amplifier + kick;

    // summing nodes
    always @(posedge tick) i_sum <= vin / (2.0 * leg) + i_dac;

    khalba_dac_model        dac        (.tick, .d, .current(i_dac), .slope(dac_slope));
    khalba_driver_model     driver     (.tick, .i_sum, .dac_slope, .vdp, .vdn);
    khalba_mems_model       mems       (.tick, .vdp, .im);
    khalba_bridge_model     bridge     (.tick, .vdp, .vdn, .im, .i_sense);
    khalba_sense_model      sense_amp  (.tick, .test_en, .i_sense, .sense(amplifier));
    khalba_comparator_model comparator (.tick, .clk, .sense, .aux, .comp, .kick);
    khalba_dc_loop_model    dc_loop    (.tick, .d, .test_en, .aux);
    khalba_retime_model     retime     (.clk, .rst_n, .test_en, .comp, .prbs, .bit_out, .d);

endmodule
