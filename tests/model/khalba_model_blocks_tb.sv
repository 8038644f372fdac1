// ------------------------------------------------------------------------------
// khalba_model_blocks_tb.sv  --  known-answer benches of the model's blocks
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// motional arm from rest with 1 V on dp: im every nanosecond for 20 us
module mems_tb;
    import khalba_model_pkg::*;

    khalba_mems_model mems ();

    initial begin
        real im;

        #1;
        for (int ns = 0; ns < 20000; ns++) begin
            for (int k = 0; k < SUBSTEPS; k++) mems.step(1.0, im);
            $display("im %0d %0.12e", ns + 1, im);
        end
        $finish;
    end
endmodule

// bridge currents for ramps of 1 V/us, and the arm's current alone
module bridge_tb;
    import khalba_model_pkg::*;

    khalba_bridge_model bridge ();

    initial begin
        real rate;
        real i_sense;
        real vd;
        real vc;

        #1;
        rate = 1e6 * SUBSTEP_S;
        vd = 0.0;
        vc = 0.0;

        // differential: dp - dn at 1 V/us
        for (int k = 0; k < 8; k++) begin
            vd = vd + rate;
            bridge.step(vc + 0.5 * vd, vc - 0.5 * vd, 0.0, i_sense);
        end
        $display("differential %0.12e", i_sense);

        // common mode: dp and dn together at 1 V/us
        for (int k = 0; k < 8; k++) begin
            vc = vc + rate;
            bridge.step(vc + 0.5 * vd, vc - 0.5 * vd, 0.0, i_sense);
        end
        $display("common %0.12e", i_sense);

        // the arm's current, nothing moving
        bridge.step(vc + 0.5 * vd, vc - 0.5 * vd, 1e-6, i_sense);
        $display("arm %0.12e", i_sense);
        $finish;
    end
endmodule

// driver and sense stage settled on 1 uA
module gain_tb;
    import khalba_model_pkg::*;

    khalba_driver_model driver ();
    khalba_sense_model  sense_amp ();

    initial begin
        real vdp;
        real vdn;
        real sense;

        #1;
        for (int k = 0; k < 4000; k++) driver.step(1e-6, 0.0, vdp, vdn);
        $display("driver %0.12e %0.12e", vdp, vdn);
        for (int k = 0; k < 4000; k++) sense_amp.step(1'b0, 1e-6, sense);
        $display("sense %0.12e", sense);
        for (int k = 0; k < 8000; k++) sense_amp.step(1'b1, 1e-6, sense);
        $display("sense_test %0.12e", sense);
        $finish;
    end
endmodule

// DAC mean current over spans about an edge 10.1 ns into the run
module dac_tb;
    import khalba_model_pkg::*;

    logic d;

    khalba_dac_model dac (.d);

    initial begin
        real current;
        real slope;

        d = 1'b0;
        #9;
        dac.step(9.0, 10.0, current, slope);
        $display("before %0.12e", current);
        #1.1 d = 1'b1;
        #0.9;
        dac.step(10.0, 11.0, current, slope);
        $display("edge %0.12e", current);
        dac.step(11.0, 12.0, current, slope);
        $display("after %0.12e", current);
        $finish;
    end
endmodule

// comparator: decision and kick for an input above, then below the threshold
module comparator_tb;
    import khalba_model_pkg::*;

    logic clk;
    logic comp;
    real  aux;
    real  level_list [2] = '{5e-3, -5e-3};

    khalba_comparator_model comparator (.clk, .aux, .comp);

    initial begin
        real level;

        aux = 0.0;
        clk = 1'b0;
        foreach (level_list[index]) begin
            level = level_list[index];
            comparator.track(98.0 + 125.0 * index, level);
            comparator.track(99.0 + 125.0 * index, level);
            #(100.0 + 125.0 * index - $realtime) clk = 1'b1;
            #10;
            $display("decision %0d %0.12e", comp, comparator.kick_at($realtime - 10.0 + 1e9 * lookup("cmp_kick_at_s")));
            #52.5 clk = 1'b0;
        end
        $finish;
    end
endmodule

// the whole model with 0.1 V at the input and every decision low
module top_tb;
    logic clk;
    logic comp;
    logic bit_out;
    real  sense;

    khalba_model dut (
        .clk, .rst_n(1'b1), .test_en(1'b0), .prbs(1'b0), .vin(0.1),
        .comp, .bit_out, .sense
    );

    initial begin
        clk = 1'b0;
        forever #62.5 clk = ~clk;
    end

    initial begin
        #1000.5;
        $display("outputs %0.12e %0.12e %0d", dut.vdp, dut.vdn, bit_out);
        $finish;
    end
endmodule
