// ------------------------------------------------------------------------------
// khalba_bridge_model.sv  --  cancellation bridge residual and direct path
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// i_sp - i_sn = im + dC (vdp - vdn)'/2 + dCcm ((vdp + vdn)/2)'
// The output is the sense stage's differential input, half that difference.
module khalba_bridge_model;

    import khalba_model_pkg::*;

    real c_diff;
    real c_cm;
    real vd_last;
    real vc_last;

    // +cc_error=X sets Cc to C0 (1 + X) in place of the trim code's residual.
    // The common-mode imbalance moves with C0 - Cc as well, by brg_cm_slope
    // of the differential residual's change, the slope over the trim codes.
    initial begin
        real cc_error;
        real trimmed;

        c_diff = lookup("brg_c_diff_f");
        c_cm   = lookup("brg_c_cm_f");
        if ($value$plusargs("cc_error=%f", cc_error)) begin
            trimmed = c_diff;
            c_diff  = -cc_error * lookup("c0_f");
            c_cm    = c_cm + lookup("brg_cm_slope") * (c_diff - trimmed);
        end
        vd_last = 0.0;
        vc_last = 0.0;
    end

    // one sub-step of the chain
    task automatic step(input real vdp, input real vdn, input real im, output real i_sense);
        real vd;
        real vc;

        vd = 0.5 * (vdp - vdn);
        vc = 0.5 * (vdp + vdn);
        i_sense = 0.5 * (im + c_diff * (vd - vd_last) / SUBSTEP_S + c_cm * (vc - vc_last) / SUBSTEP_S);
        vd_last = vd;
        vc_last = vc;
    endtask

endmodule
