// ------------------------------------------------------------------------------
// khalba_sense_model.sv  --  transimpedance sense stage, three poles
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// b x'' + a x' + x = G i_sense, c vs' + vs = x, clipped at the output swing;
// test_en switches to the test-mode feedback (Rf times four)
module khalba_sense_model;

    import khalba_model_pkg::*;

    real gain [2];
    real a    [2];
    real b    [2];
    real c    [2];
    int  steps[2];
    real clip;

    real x;
    real x_rate;
    real vs;

    initial begin
        gain[0] = lookup("sns_gain_ohm");
        a[0]    = lookup("sns_a_s");
        b[0]    = lookup("sns_b_s2");
        c[0]    = lookup("sns_c_s");
        gain[1] = lookup("sns_gain_test_ohm");
        a[1]    = lookup("sns_a_test_s");
        b[1]    = lookup("sns_b_test_s2");
        c[1]    = lookup("sns_c_test_s");
        clip    = lookup("sns_clip_v");
        steps[0] = substeps(a[0], b[0], c[0], SUBSTEP_S);
        steps[1] = substeps(a[1], b[1], c[1], SUBSTEP_S);
        x       = 0.0;
        x_rate  = 0.0;
        vs      = 0.0;
    end

    // one sub-step of the chain, updated as the driver's is
    task automatic step(input logic test_en, input real i_sense, output real sense);
        int  mode;
        real dt;
        real accel;
        real x_last;

        mode = test_en ? 1 : 0;
        dt   = SUBSTEP_S / steps[mode];
        for (int k = 0; k < steps[mode]; k++) begin
            accel  = (gain[mode] * i_sense - x - a[mode] * x_rate) / b[mode];
            x_last = x;
            x      = x + (x_rate + 0.5 * accel * dt) * dt;
            x_rate = x_rate + accel * dt;
            vs     = vs + (0.5 * (x + x_last) - vs) * dt / (c[mode] + 0.5 * dt);
            if (vs >  clip) vs =  clip;
            if (vs < -clip) vs = -clip;
        end
        sense = vs;
    endtask

endmodule
