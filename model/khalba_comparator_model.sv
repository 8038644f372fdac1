// ------------------------------------------------------------------------------
// khalba_comparator_model.sv  --  StrongARM with SR latch, decision only
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// Samples the sense output cmp_sample after clk and shows the decision
// cmp_delay after clk. The threshold is the offset, moved by the DC loop's
// auxiliary pair. Regeneration kicks the sense outputs by a signed amount
// that depends on the way the input was found (cmp_kick_above_v or
// cmp_kick_below_v): the kick rises over half a nanosecond to its peak at
// cmp_kick_at after clk and then decays with cmp_kick_tau.
module khalba_comparator_model (
    input  logic clk,
    input  real  aux,
    output logic comp
);

    import khalba_model_pkg::*;

    real polarity;
    real offset;
    real aux_gain;
    real sample_ns;
    real delay_ns;
    real kick_above;
    real kick_below;
    real kick_ns;
    real kick_tau_ns;
    real kick_peak;
    real kick_size;

    // the sense output at the last two steps of the chain
    real value_ns [2];
    real value    [2];

    // +offset=V adds an input offset, as a mismatch draw would
    initial begin
        polarity    = lookup("cmp_sign");
        offset      = lookup("cmp_offset_v") + override("offset=%f", 0.0);
        aux_gain    = lookup("cmp_aux_gain");
        sample_ns   = lookup("cmp_sample_s") * 1e9;
        delay_ns    = lookup("cmp_delay_s") * 1e9;
        kick_above  = lookup("cmp_kick_above_v");
        kick_below  = lookup("cmp_kick_below_v");
        kick_ns     = lookup("cmp_kick_at_s") * 1e9;
        kick_tau_ns = lookup("cmp_kick_tau_s") * 1e9;
        if (delay_ns < sample_ns)       delay_ns = sample_ns;
        if (kick_ns < sample_ns + 0.5)  kick_ns  = sample_ns + 0.5;
        kick_size = 0.0;
        kick_peak = -1e9;
        value_ns  = '{-1.0, 0.0};
        value     = '{0.0, 0.0};
        comp = 1'b0;
    end

    // sense output of the chain's latest step
    function automatic void track(input real at_ns, input real sense);
        value_ns[0] = value_ns[1];
        value[0]    = value[1];
        value_ns[1] = at_ns;
        value[1]    = sense;
    endfunction

    // The sample falls between grid points, so the sense output is carried
    // on from the last two steps rather than read a step late.
    function automatic real sense_at(input real at_ns);
        return value[1] + (at_ns - value_ns[1]) * (value[1] - value[0]) / (value_ns[1] - value_ns[0]);
    endfunction

    always @(posedge clk) begin
        real  threshold;
        real  sample;
        logic decision;

        #(sample_ns);
        sample    = sense_at($realtime);
        threshold = offset + aux_gain * aux;
        decision  = (polarity > 0.0) ? (sample > threshold) : (sample < threshold);
        kick_size = (sample > threshold) ? kick_above : kick_below;
        #(delay_ns - sample_ns);
        comp = decision;
    end

    // kickback at an instant
    always @(posedge clk) kick_peak = $realtime + kick_ns;

    function automatic real kick_at(input real at_ns);
        real late;

        late = at_ns - kick_peak;
        if (late < -0.5) return 0.0;
        if (late < 0.0)  return kick_size * (1.0 + 2.0 * late);
        return kick_size * $exp(-late / kick_tau_ns);
    endfunction

endmodule
