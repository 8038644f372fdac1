// ------------------------------------------------------------------------------
// khalba_testmode_reset.sv  --  correlator outputs known after reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module khalba_testmode_reset;

    localparam real         PERIOD_NS = 125.0;
    localparam int unsigned SETTLE    = 4096;
    localparam int unsigned SEQUENCE  = SETTLE + 128;
    localparam int unsigned SHOWN     = 10;

    logic clk;
    logic rst_n;
    logic test_en;
    logic comp;
    logic prbs;
    logic above;
    logic valid;
    logic done;

    typedef enum {ENABLE_LOW, ENABLE_HIGH, ENABLE_RANDOM} enable_t;

    int          seed;
    int unsigned unknown;
    int unsigned samples;

    khalba_testmode dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .test_en (test_en),
        .comp    (comp),
        .prbs    (prbs),
        .above   (above),
        .valid   (valid),
        .done    (done)
    );

    function automatic logic any_level();
        case ($unsigned($random(seed)) % 3)
            0:       return 1'b0;
            1:       return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    function automatic logic any_bit();
        return $random(seed) & 1;
    endfunction

    function automatic void check(input string when);
        logic [3:0] outputs;

        outputs = {prbs, above, valid, done};
        samples++;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if ($isunknown(outputs[bit_index])) begin
                unknown++;
                if (unknown <= SHOWN)
                    $display("unknown output %s: prbs %b above %b valid %b done %b at %0t ns",
                             when, prbs, above, valid, done, $time);
            end
        end
    endfunction

    // reset held while clk, test_en and comp take 0, 1 or X
    task automatic hold_reset(input string when);
        rst_n = 1'b0;
        #1 check(when);
        repeat (32) begin
            clk     = any_level();
            test_en = any_level();
            comp    = any_level();
            #(PERIOD_NS / 4.0) check(when);
        end
    endtask

    // free clock after release; comp is 0 or 1, because an unknown decision
    // inside the window is meant to reach the sum
    task automatic run_clocks(input int unsigned clocks, input enable_t enable, input string when);
        repeat (clocks) begin
            #(PERIOD_NS / 4.0) clk = 1'b1;
            #(PERIOD_NS / 4.0) begin
                test_en = (enable == ENABLE_RANDOM) ? any_bit() : (enable == ENABLE_HIGH);
                comp    = any_bit();
                check(when);
            end
            #(PERIOD_NS / 4.0) clk = 1'b0;
            #(PERIOD_NS / 4.0) check(when);
        end
    endtask

    initial begin
        seed    = 20240611;
        unknown = 0;
        samples = 0;

        // power-up: every input unknown
        clk     = 1'bx;
        rst_n   = 1'bx;
        test_en = 1'bx;
        comp    = 1'bx;
        #(PERIOD_NS);

        hold_reset("in the first reset");
        clk = 1'b0;
        #(PERIOD_NS / 4.0) rst_n = 1'b1;
        run_clocks(64, ENABLE_RANDOM, "after release, test_en random");
        run_clocks(SEQUENCE, ENABLE_HIGH, "after release, test mode");
        if (done !== 1'b1)
            $display("note: done not reached in %0d clocks of test mode", SEQUENCE);

        // reset again in the middle of the sequence
        run_clocks(16, ENABLE_LOW, "after leaving test mode");
        run_clocks(SETTLE + 20, ENABLE_HIGH, "in test mode before the second reset");
        hold_reset("in the second reset");
        clk = 1'b0;
        #(PERIOD_NS / 4.0) rst_n = 1'b1;
        run_clocks(64, ENABLE_RANDOM, "after the second release");

        $display("%0d samples of 4 outputs", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
