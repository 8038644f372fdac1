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

    initial begin
        leg       = lookup("leg_ohm");
        i_dac     = 0.0;
        dac_slope = 0.0;
        i_sum     = 0.0;
        vdp       = 0.0;
        vdn       = 0.0;
        im        = 0.0;
        i_sense   = 0.0;
        amplifier = 0.0;
        kick      = 0.0;
        sense     = 0.0;
    end

    khalba_dac_model        dac        (.d);
    khalba_driver_model     driver     ();
    khalba_mems_model       mems       ();
    khalba_bridge_model     bridge     ();
    khalba_sense_model      sense_amp  ();
    khalba_comparator_model comparator (.clk, .aux, .comp);
    khalba_dc_loop_model    dc_loop    (.clk, .rst_n, .d, .test_en, .aux);
    khalba_retime_model     retime     (.clk, .rst_n, .test_en, .comp, .prbs, .bit_out, .d);

    // Analog chain in signal order, so that each block reads the value its
    // source has just made for the same instant and the chain adds no delay
    // of its own. Each step covers the nanosecond that ends at the tick.
    always @(posedge tick) begin
        real last_ns;
        real first_ns;

        last_ns = $realtime - STEP_NS;
        for (int k = 0; k < SUBSTEPS; k++) begin
            first_ns = last_ns;
            last_ns  = first_ns + SUBSTEP_NS;
            dac.step(first_ns, last_ns, i_dac, dac_slope);
            i_sum = vin / (2.0 * leg) + i_dac;
            driver.step(i_sum, dac_slope, vdp, vdn);
            mems.step(vdp, im);
            bridge.step(vdp, vdn, im, i_sense);
            sense_amp.step(test_en, i_sense, amplifier);
        end

        // sense outputs, with the comparator's kickback on them
        kick  = comparator.kick_at($realtime);
        sense = amplifier + kick;
        comparator.track($realtime, sense);
    end

endmodule
