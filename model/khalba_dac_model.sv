// ------------------------------------------------------------------------------
// khalba_dac_model.sv  --  current-steering DAC, edge placed in time
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// A linear ramp whose 10 to 90 % time is the measured edge, starting where d
// moves. step() gives the mean current over a span of the chain's time, so an
// edge between grid points moves the right share of charge into that span.
module khalba_dac_model (
    input logic d
);

    import khalba_model_pkg::*;

    real unit;
    real ramp_ns;

    // present ramp, and the one before it for a span that holds the edge
    real edge_ns;
    real start_value;
    real target;
    real old_edge_ns;
    real old_start;
    real old_target;
    real last_mean;

    initial begin
        unit        = lookup("dac_a");
        ramp_ns     = lookup("rt_dac_edge_s") / 0.8 * 1e9;
        edge_ns     = -1e9;
        start_value = -unit;
        target      = -unit;
        old_edge_ns = -1e9;
        old_start   = -unit;
        old_target  = -unit;
        last_mean   = -unit;
    end

    // integral over 0 to span of the ramp's share, in ns
    function automatic real share_integral(input real span);
        if (span <= 0.0)      return 0.0;
        if (ramp_ns <= 0.0)   return span;
        if (span < ramp_ns)   return span * span / (2.0 * ramp_ns);
        return span - 0.5 * ramp_ns;
    endfunction

    function automatic real ramp_value(input real at_ns, input real from_ns, input real begin_value,
                                       input real end_value);
        real share;

        share = (ramp_ns > 0.0) ? (at_ns - from_ns) / ramp_ns : ((at_ns >= from_ns) ? 1.0 : 0.0);
        if (share > 1.0) share = 1.0;
        if (share < 0.0) share = 0.0;
        return begin_value + (end_value - begin_value) * share;
    endfunction

    // integral of one ramp over first_ns to last_ns, in A ns
    function automatic real ramp_integral(input real first_ns, input real last_ns, input real from_ns,
                                          input real begin_value, input real end_value);
        if (last_ns <= first_ns) return 0.0;
        return begin_value * (last_ns - first_ns)
             + (end_value - begin_value) * (share_integral(last_ns - from_ns) - share_integral(first_ns - from_ns));
    endfunction

    always @(d) begin
        old_edge_ns = edge_ns;
        old_start   = start_value;
        old_target  = target;
        start_value = ramp_value($realtime, edge_ns, start_value, target);
        target      = d ? unit : -unit;
        edge_ns     = $realtime;
    end

    // mean current over first_ns to last_ns, and its rate as a share of one
    // full swing per second
    task automatic step(input real first_ns, input real last_ns, output real current, output real slope);
        real split;
        real charge;

        split  = (edge_ns < first_ns) ? first_ns : ((edge_ns > last_ns) ? last_ns : edge_ns);
        charge = ramp_integral(first_ns, split, old_edge_ns, old_start, old_target)
               + ramp_integral(split, last_ns, edge_ns, start_value, target);
        current = charge / (last_ns - first_ns);
        slope   = ((current > last_mean) ? current - last_mean : last_mean - current)
                / (2.0 * ((unit > 0.0) ? unit : -unit) * (last_ns - first_ns) * 1e-9);
        last_mean = current;
    endtask

endmodule
