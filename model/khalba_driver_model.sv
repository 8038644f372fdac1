// ------------------------------------------------------------------------------
// khalba_driver_model.sv  --  summing driver, two poles and current limit
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// b x'' + a x' + x = G i_sum, c vd' + vd = x, with |dp'| held to the output
// stage's slew, and a common-mode kick on every DAC edge that decays with tau_cm
module khalba_driver_model (
    input  logic tick,
    input  real  i_sum,
    input  real  dac_slope,
    output real  vdp,
    output real  vdn
);

    import khalba_model_pkg::*;

    real gain;
    real a;
    real b;
    real c;
    real slew;
    real kick;
    real tau_cm;
    real dt;
    int  steps;

    real x;
    real x_rate;
    real vd;
    real vd_rate;
    real vcm;

    initial begin
        gain   = lookup("drv_gain_ohm");
        a      = lookup("drv_a_s");
        b      = lookup("drv_b_s2");
        c      = lookup("drv_c_s");
        slew   = lookup("drv_slew_vps");
        kick   = lookup("drv_cm_kick_v");
        tau_cm = lookup("drv_cm_tau_s");
        steps  = substeps(a, b, c);
        dt     = STEP_S / steps;
        x       = 0.0;
        x_rate  = 0.0;
        vd      = 0.0;
        vd_rate = 0.0;
        vcm     = 0.0;
        vdp     = 0.0;
        vdn     = 0.0;
    end

    always @(posedge tick) begin
        real accel;

        // differential loop, each output moving at most at the slew limit
        for (int k = 0; k < steps; k++) begin
            accel   = (gain * i_sum - x - a * x_rate) / b;
            x_rate  = x_rate + accel * dt;
            x       = x + x_rate * dt;
            vd_rate = (x - vd) / c;
            if (vd_rate >  2.0 * slew) vd_rate =  2.0 * slew;
            if (vd_rate < -2.0 * slew) vd_rate = -2.0 * slew;
            vd = vd + vd_rate * dt;
        end

        // common-mode kick
        // dac_slope is the DAC current's rate as a share of one full swing per
        // second, so a whole edge adds one kick whatever its direction.
        vcm = vcm + STEP_S * (kick * dac_slope - vcm / tau_cm);

        vdp <= vcm + 0.5 * vd;
        vdn <= vcm - 0.5 * vd;
    end

endmodule
