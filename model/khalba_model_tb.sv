// ------------------------------------------------------------------------------
// khalba_model_tb.sv  --  tone run of the model, bitstream to a file
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// +amp (V peak differential), +fin (Hz), +skip and +clocks (counts),
// +out (bitstream file, one character a clock), +wave (optional: the sense
// output every nanosecond of the retained window)
module khalba_model_tb;

    localparam real PERIOD_NS = 125.0;

    logic clk;
    logic comp;
    logic bit_out;
    real  vin;
    real  sense;
    real  amp;
    real  fin;
    real  peak;
    int   skip;
    int   clocks;
    int   file;
    int   wave;
    string path;
    string wave_path;

    khalba_model dut (
        .clk, .rst_n(1'b1), .test_en(1'b0), .prbs(1'b0), .vin,
        .comp, .bit_out, .sense
    );

    initial begin
        if (!$value$plusargs("amp=%f", amp))    $fatal(1, "tb: no +amp");
        if (!$value$plusargs("fin=%f", fin))    $fatal(1, "tb: no +fin");
        if (!$value$plusargs("skip=%d", skip))  $fatal(1, "tb: no +skip");
        if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "tb: no +clocks");
        if (!$value$plusargs("out=%s", path))   $fatal(1, "tb: no +out");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "tb: cannot write %s", path);
        wave = 0;
        if ($value$plusargs("wave=%s", wave_path)) begin
            wave = $fopen(wave_path, "w");
            if (wave == 0) $fatal(1, "tb: cannot write %s", wave_path);
        end
        peak = 0.0;
        vin  = 0.0;
        clk  = 1'b0;
    end

    // clock, rising at 0
    initial forever begin
        clk = 1'b1;
        #(PERIOD_NS / 2.0);
        clk = 1'b0;
        #(PERIOD_NS / 2.0);
    end

    // input tone, updated every nanosecond
    initial forever begin
        vin = amp * $sin(2.0 * 3.14159265358979 * fin * $realtime * 1e-9);
        #1;
    end

    // peak sense output over the retained window
    // Read on the nanosecond grid, as the transistor benches read theirs, just
    // after each analog step.
    initial begin
        #0.1;
        forever begin
            if ($realtime >= skip * PERIOD_NS) begin
                if (sense > peak || -sense > peak) peak = (sense > 0.0) ? sense : -sense;
                if (wave != 0) $fwrite(wave, "%0.1f %0.6e %0d\n", $realtime, sense, bit_out);
            end
            #1;
        end
    end


    // the bit that steers the DAC from this edge on
    initial begin
        #(skip * PERIOD_NS + 1.0);
        for (int k = 0; k < clocks; k++) begin
            $fwrite(file, "%0d", bit_out);
            #(PERIOD_NS);
        end
        $fwrite(file, "\n");
        $fclose(file);
        if (wave != 0) $fclose(wave);
        $display("peak_v %0.6e", peak);
        $finish;
    end

endmodule
