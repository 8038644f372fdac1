// ------------------------------------------------------------------------------
// khalba_dac_model.sv  --  current-steering DAC, finite edge
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module khalba_dac_model (
    input  logic tick,
    input  logic d,
    output real  current,
    output real  slope
);

    import khalba_model_pkg::*;

    real unit;
    real ramp_ns;
    real start_value;
    real target;
    real edge_time;

    // a linear ramp whose 10 to 90 % time is the measured edge
    initial begin
        unit        = lookup("dac_a");
        ramp_ns     = lookup("rt_dac_edge_s") / 0.8 * 1e9;
        start_value = -unit;
        target      = -unit;
        edge_time   = 0.0;
        current     = -unit;
        slope       = 0.0;
    end

    always @(d) begin
        start_value = current;
        target      = d ? unit : -unit;
        edge_time   = $realtime;
    end

    // slope: rate of the current as a share of a full swing per second
    always @(posedge tick) begin
        real share;
        real next;

        share = ($realtime - edge_time) / ramp_ns;
        if (share > 1.0) share = 1.0;
        if (share < 0.0) share = 0.0;
        next = start_value + (target - start_value) * share;
        slope   <= ((next > current) ? next - current : current - next) / (2.0 * (unit > 0.0 ? unit : -unit) * STEP_S);
        current <= next;
    end

endmodule
