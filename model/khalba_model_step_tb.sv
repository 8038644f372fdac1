// ------------------------------------------------------------------------------
// khalba_model_step_tb.sv  --  DAC step through the model, for timing
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// The decision into the retime is forced, as step.sp drives it: high from
// 310 ns and low from 560 ns, so the DAC rises after the clock at 375 ns and
// falls after the one at 625 ns. +out names the waveform file.
module khalba_model_step_tb;

    localparam real PERIOD_NS = 125.0;
    localparam real STOP_NS   = 780.0;

    logic  clk;
    logic  comp;
    logic  bit_out;
    real   sense;
    int    file;
    string path;

    khalba_model dut (
        .clk, .rst_n(1'b1), .test_en(1'b0), .prbs(1'b0), .vin(0.0),
        .comp, .bit_out, .sense
    );

    initial begin
        if (!$value$plusargs("out=%s", path)) $fatal(1, "step tb: no +out");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "step tb: cannot write %s", path);
        $fwrite(file, "time_ns clk vd vc sense i_dac\n");
        clk = 1'b0;
    end

    // clock, rising at 0
    initial forever begin
        clk = 1'b1;
        #(PERIOD_NS / 2.0);
        clk = 1'b0;
        #(PERIOD_NS / 2.0);
    end

    // decision pattern
    initial begin
        force dut.comp = 1'b0;
        #310 force dut.comp = 1'b1;
        #250 force dut.comp = 1'b0;
    end

    // the chain's values of each tick, read half a step later
    initial begin
        #0.5;
        while ($realtime < STOP_NS) begin
            $fwrite(file, "%0.3f %0d %0.9e %0.9e %0.9e %0.9e\n", $realtime - 0.5, clk,
                    dut.vdp - dut.vdn, 0.5 * (dut.vdp + dut.vdn), sense, dut.i_dac);
            #1;
        end
        $fclose(file);
        $finish;
    end

endmodule
