// ------------------------------------------------------------------------------
// khalba_comparator_model.sv  --  StrongARM with SR latch, decision only
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// Samples the sense output cmp_sample after clk and shows the decision
// cmp_delay after clk. The threshold is the offset, moved by the DC loop's
// auxiliary pair. Regeneration kicks the sense outputs further the way they
// were decided: the kick rises over half a nanosecond to its peak at
// cmp_kick_at after clk and then decays with cmp_kick_tau.
module khalba_comparator_model (
    input  logic tick,
    input  logic clk,
    input  real  sense,
    input  real  aux,
    output logic comp,
    output real  kick
);

    import khalba_model_pkg::*;

    real polarity;
    real offset;
    real aux_gain;
    real sample_ns;
    real delay_ns;
    real kick_v;
    real kick_ns;
    real kick_tau_ns;
    real kick_peak;
    real direction;

    // +offset=V adds an input offset, as a mismatch draw would
    initial begin
        polarity  = lookup("cmp_sign");
        offset    = lookup("cmp_offset_v") + override("offset=%f", 0.0);
        aux_gain  = lookup("cmp_aux_gain");
        sample_ns = lookup("cmp_sample_s") * 1e9;
        delay_ns  = lookup("cmp_delay_s") * 1e9;
        kick_v    = lookup("cmp_kick_v");
        kick_ns   = lookup("cmp_kick_at_s") * 1e9;
        kick_tau_ns = lookup("cmp_kick_tau_s") * 1e9;
        if (delay_ns < sample_ns)       delay_ns = sample_ns;
        if (kick_ns < sample_ns + 0.5)  kick_ns  = sample_ns + 0.5;
        direction = 0.0;
        kick_peak = -1e9;
        comp = 1'b0;
        kick = 0.0;
    end

    always @(posedge clk) begin
        real  threshold;
        logic decision;

        #(sample_ns);
        threshold = offset + aux_gain * aux;
        decision  = (polarity > 0.0) ? (sense > threshold) : (sense < threshold);
        direction = (sense > threshold) ? 1.0 : -1.0;
        #(delay_ns - sample_ns);
        comp = decision;
    end

    // kickback
    always @(posedge clk) kick_peak = $realtime + kick_ns;

    always @(posedge tick) begin
        real late;

        late = $realtime - kick_peak;
        if (late < -0.5)     kick <= 0.0;
        else if (late < 0.0) kick <= kick_v * direction * (1.0 + 2.0 * late);
        else                 kick <= kick_v * direction * $exp(-late / kick_tau_ns);
    end

endmodule
