// ------------------------------------------------------------------------------
// khalba_driver_model.sv  --  summing driver, three poles and slew
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// b x'' + a x' + x = G i_sum, c vd' + vd = x. Where the block run found the
// output stage slewing, |dp'| is held to that slew (drv_slew_vps 0: none).
// A common-mode kick on every DAC edge decays with tau_cm.
module khalba_driver_model;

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
    real vcm;

    initial begin
        gain   = lookup("drv_gain_ohm");
        a      = lookup("drv_a_s");
        b      = lookup("drv_b_s2");
        c      = lookup("drv_c_s");
        slew   = lookup("drv_slew_vps");
        kick   = lookup("drv_cm_kick_v");
        tau_cm = lookup("drv_cm_tau_s");
        steps  = substeps(a, b, c, SUBSTEP_S);
        dt     = SUBSTEP_S / steps;
        x      = 0.0;
        x_rate = 0.0;
        vd     = 0.0;
        vcm    = 0.0;
    end

    // One sub-step of the chain. A plain explicit update leads the exact
    // response by about its own step, 0.3 ns on the tt driver, so x moves
    // with its mean rate and vd follows the mean of x, which leaves 0.08 ns.
    // dac_slope is the DAC current's rate as a share of one full swing per
    // second, so a whole edge adds one kick whatever its direction.
    task automatic step(input real i_sum, input real dac_slope, output real vdp, output real vdn);
        real accel;
        real vd_rate;
        real x_last;

        for (int k = 0; k < steps; k++) begin
            accel   = (gain * i_sum - x - a * x_rate) / b;
            x_last  = x;
            x       = x + (x_rate + 0.5 * accel * dt) * dt;
            x_rate  = x_rate + accel * dt;
            vd_rate = (0.5 * (x + x_last) - vd) / (c + 0.5 * dt);
            if (slew > 0.0 && vd_rate >  2.0 * slew) vd_rate =  2.0 * slew;
            if (slew > 0.0 && vd_rate < -2.0 * slew) vd_rate = -2.0 * slew;
            vd = vd + vd_rate * dt;
        end

        // common-mode kick
        vcm = vcm + SUBSTEP_S * (kick * dac_slope - vcm / tau_cm);

        vdp = vcm + 0.5 * vd;
        vdn = vcm - 0.5 * vd;
    endtask

endmodule
