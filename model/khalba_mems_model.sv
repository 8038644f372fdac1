// ------------------------------------------------------------------------------
// khalba_mems_model.sv  --  motional arm of the off-chip resonator
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// Lm im' = vdp - (Rm + Rs) im - vc,  Cm vc' = im
// The sense input's own series resistance Rs is in the arm. C0 is the bridge's.
module khalba_mems_model;

    import khalba_model_pkg::*;

    real r;
    real l;
    real c;

    // trapezoidal update x' = M x + N (u + u_last) / 2
    real m11, m12, m21, m22;
    real n1, n2;
    real current;
    real vc;
    real u_last;

    initial begin
        real a11, a12, a21, a22;
        real p11, p12, p21, p22;
        real q11, q12, q21, q22;
        real det;
        real h;

        r = lookup("rm_ohm") + lookup("sns_rin_ohm");
        l = lookup("lm_h");
        c = lookup("cm_f");
        h = SUBSTEP_S;

        a11 = -r / l;  a12 = -1.0 / l;
        a21 = 1.0 / c; a22 = 0.0;

        // P = I - hA/2, Q = I + hA/2, M = P^-1 Q, N = P^-1 B h
        p11 = 1.0 - h * a11 / 2.0; p12 = -h * a12 / 2.0;
        p21 = -h * a21 / 2.0;      p22 = 1.0 - h * a22 / 2.0;
        q11 = 1.0 + h * a11 / 2.0; q12 = h * a12 / 2.0;
        q21 = h * a21 / 2.0;       q22 = 1.0 + h * a22 / 2.0;
        det = p11 * p22 - p12 * p21;

        m11 = ( p22 * q11 - p12 * q21) / det;
        m12 = ( p22 * q12 - p12 * q22) / det;
        m21 = (-p21 * q11 + p11 * q21) / det;
        m22 = (-p21 * q12 + p11 * q22) / det;
        n1  = ( p22 * h / l) / det;
        n2  = (-p21 * h / l) / det;

        current = 0.0;
        vc      = 0.0;
        u_last  = 0.0;
    end

    // one sub-step of the chain
    task automatic step(input real vdp, output real im);
        real drive;
        real next_current;

        drive        = 0.5 * (vdp + u_last);
        next_current = m11 * current + m12 * vc + n1 * drive;
        vc           = m21 * current + m22 * vc + n2 * drive;
        current      = next_current;
        u_last       = vdp;
        im           = current;
    endtask

endmodule
