// ------------------------------------------------------------------------------
// khalba_testmode_tb.sv  --  self-checking correlator bench around the loop model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// Answers each DAC edge with a comparator decision that holds its value only
// around the falling clock edge that should capture it. Any capture on a
// rising edge, or one clock late, reads the opposite value.
module khalba_testmode_answer #(
    parameter real        PERIOD_NS = 125.0,
    parameter logic [7:0] FLIP      = 8'h00
) (
    input  logic test_en,
    input  logic prbs,
    output logic comp
);

    int unsigned count;

    initial begin
        comp  = 1'b0;
        count = 0;
    end

    always @(posedge test_en) count = 0;

    // edges are at least four clocks apart, so the delays never overlap
    always @(prbs) begin
        if (test_en) begin : answer
            logic agree;

            agree = prbs ^ FLIP[count % 8];
            count = count + 1;
            #(PERIOD_NS / 4.0) comp = !agree;
            #(PERIOD_NS)       comp = agree;
            #(PERIOD_NS / 2.0) comp = !agree;
        end
    end

endmodule


module khalba_testmode_tb;

    localparam real         PERIOD_NS = 125.0;
    localparam int unsigned SETTLE    = 4096;
    localparam int unsigned EDGES     = 8;
    localparam int unsigned STEP      = 4;
    localparam int unsigned TIMEOUT   = SETTLE + 128 * STEP + 16;
    localparam int unsigned ENTRIES   = 2;

    // scripted cases
    // FLIPS marks the edges answered against their direction; each case's sum
    // and verdict follow from it and the +/-4 margin
    localparam int unsigned CASES = 6;
    localparam logic [CASES*8-1:0] FLIPS = {8'hee, 8'h11, 8'hda, 8'h25, 8'hff, 8'h00};
    localparam logic [CASES*8-1:0] SUMS  = {-8'sd4, 8'sd4, -8'sd2, 8'sd2, -8'sd8, 8'sd8};
    localparam logic [CASES-1:0]   VALID = 6'b11_00_11;
    localparam logic [CASES-1:0]   ABOVE = 6'b10_00_10;

    logic clk;
    logic rst_n;
    logic test_en;
    real  vin;
    real  cc_error;
    int   failures;

    // --------------------------------------------------------------------------
    // Correlators
    // --------------------------------------------------------------------------

    // loop through the model
    logic loop_prbs;
    logic loop_comp;
    logic loop_above;
    logic loop_valid;
    logic loop_done;

    khalba_model model (
        .clk     (clk),
        .rst_n   (rst_n),
        .test_en (test_en),
        .prbs    (loop_prbs),
        .vin     (vin),
        .comp    (loop_comp),
        .bit_out (),
        .sense   ()
    );

    khalba_testmode loop (
        .clk     (clk),
        .rst_n   (rst_n),
        .test_en (test_en),
        .comp    (loop_comp),
        .prbs    (loop_prbs),
        .above   (loop_above),
        .valid   (loop_valid),
        .done    (loop_done)
    );

    // comparator held high and low
    logic [1:0] held_above;
    logic [1:0] held_valid;
    logic [1:0] held_done;
    logic signed [7:0] held_sum [2];

    for (genvar held_level = 0; held_level < 2; held_level++) begin : held
        logic comp;

        assign comp = (held_level == 1);

        khalba_testmode dut (
            .clk     (clk),
            .rst_n   (rst_n),
            .test_en (test_en),
            .comp    (comp),
            .prbs    (),
            .above   (held_above[held_level]),
            .valid   (held_valid[held_level]),
            .done    (held_done[held_level])
        );

        always @* held_sum[held_level] = dut.sum;
    end

    // answers scripted around the falling edge
    logic [CASES-1:0] script_above;
    logic [CASES-1:0] script_valid;
    logic [CASES-1:0] script_done;
    logic signed [7:0] script_sum [CASES];

    for (genvar index = 0; index < CASES; index++) begin : script
        logic prbs;
        logic comp;

        khalba_testmode_answer #(
            .PERIOD_NS (PERIOD_NS),
            .FLIP      (FLIPS[index*8 +: 8])
        ) answer (
            .test_en (test_en),
            .prbs    (prbs),
            .comp    (comp)
        );

        khalba_testmode dut (
            .clk     (clk),
            .rst_n   (rst_n),
            .test_en (test_en),
            .comp    (comp),
            .prbs    (prbs),
            .above   (script_above[index]),
            .valid   (script_valid[index]),
            .done    (script_done[index])
        );

        always @* script_sum[index] = dut.sum;
    end

    // --------------------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------------------

    function automatic void fail(input string message);
        failures++;
        $display("FAIL %s", message);
    endfunction

    function automatic void expect_verdict(input string name, input logic done,
                                           input logic valid, input logic above,
                                           input logic want_valid, input logic want_above);
        if (done !== 1'b1)
            fail($sformatf("%s: done is %b after the loop correlator finished", name, done));
        if (valid !== want_valid || above !== want_above)
            fail($sformatf("%s: valid %b above %b, expected valid %b above %b",
                           name, valid, above, want_valid, want_above));
    endfunction

    // prbs of every clock of an entry, from test_en rising to done
    logic [TIMEOUT:0] trace [ENTRIES];
    int unsigned      trace_length [ENTRIES];

    task automatic run_entry(input int unsigned entry);
        logic        start_prbs;
        logic        previous_prbs;
        logic [6:0]  previous_lfsr;
        int unsigned last_update;
        int unsigned last_change;
        int unsigned rising;
        int unsigned falling;
        int unsigned clock;
        bit          settle_failed;
        bit          early_failed;
        bit          hold_failed;
        bit          step_failed;

        settle_failed = 0;
        early_failed  = 0;
        hold_failed   = 0;
        step_failed   = 0;
        rising        = 0;
        falling       = 0;
        last_update   = 0;
        last_change   = 0;

        // test_en rises a quarter clock after a rising edge
        @(posedge clk);
        #(PERIOD_NS / 4.0);
        test_en       = 1'b1;
        start_prbs    = loop_prbs;
        previous_prbs = loop_prbs;
        previous_lfsr = loop.lfsr;
        trace[entry]  = '0;

        for (clock = 1; clock <= TIMEOUT && loop_done !== 1'b1; clock++) begin
            @(posedge clk);
            #(PERIOD_NS / 4.0);
            trace[entry][clock] = loop_prbs;

            // settle wait
            if (clock <= SETTLE && !settle_failed &&
                (loop_prbs !== start_prbs || loop.edges !== '0 || loop.sum !== '0)) begin
                settle_failed = 1;
                fail($sformatf("entry %0d: prbs or sum moved at clock %0d of the %0d-clock wait",
                               entry + 1, clock, SETTLE));
            end

            // no verdict before done
            if (loop_done !== 1'b1 && {loop_valid, loop_above} !== 2'b00 && !early_failed) begin
                early_failed = 1;
                fail($sformatf("entry %0d: valid or above asserted before done, clock %0d",
                               entry + 1, clock));
            end

            // LFSR steps four clocks apart, the first a step after the wait
            if (loop.lfsr !== previous_lfsr) begin
                if (last_update == 0 && clock != SETTLE + 1 + STEP)
                    fail($sformatf("entry %0d: first LFSR step at clock %0d, expected %0d",
                                   entry + 1, clock, SETTLE + 1 + STEP));
                if (last_update != 0 && clock - last_update != STEP && !step_failed) begin
                    step_failed = 1;
                    fail($sformatf("entry %0d: LFSR stepped %0d clocks after the last step, clock %0d",
                                   entry + 1, clock - last_update, clock));
                end
                last_update   = clock;
                previous_lfsr = loop.lfsr;
            end

            // prbs holds for whole steps
            if (loop_prbs !== previous_prbs) begin
                if (loop_prbs === 1'b1) rising++;
                else                    falling++;
                if (last_update != clock ||
                    (last_change != 0 && (clock - last_change) % STEP != 0)) begin
                    if (!hold_failed)
                        fail($sformatf("entry %0d: prbs changed %0d clocks after the last change, clock %0d",
                                       entry + 1, clock - last_change, clock));
                    hold_failed = 1;
                end
                last_change   = clock;
                previous_prbs = loop_prbs;
            end
        end
        trace_length[entry] = clock;

        if (loop_done !== 1'b1) begin
            fail($sformatf("entry %0d: no done within %0d clocks", entry + 1, TIMEOUT));
            return;
        end

        // DAC edges of the window
        if (rising != falling || rising + falling != EDGES || loop.edges !== EDGES)
            fail($sformatf("entry %0d: %0d rising and %0d falling DAC edges, %0d counted, expected %0d",
                           entry + 1, rising, falling, loop.edges, EDGES));

        // the pattern stops with done
        repeat (STEP) begin
            @(posedge clk);
            #(PERIOD_NS / 4.0);
            if (loop_prbs !== previous_prbs) begin
                fail($sformatf("entry %0d: prbs changed after done", entry + 1));
                break;
            end
        end

        // verdicts
        $display("entry %0d: loop sum %0d, above %b, valid %b, done after %0d clocks",
                 entry + 1, loop.sum, loop_above, loop_valid, trace_length[entry]);
        expect_verdict("loop", loop_done, loop_valid, loop_above, 1'b1, cc_error > 0.0);

        for (int level = 0; level < 2; level++) begin
            string name;

            name = level ? "comp held high" : "comp held low";
            expect_verdict(name, held_done[level], held_valid[level], held_above[level],
                           1'b0, 1'b0);
            if (held_sum[level] !== 0)
                fail($sformatf("%s: sum %0d, expected 0", name, held_sum[level]));
        end

        for (int index = 0; index < CASES; index++) begin
            string name;
            int    want_sum;

            want_sum = $signed(SUMS[index*8 +: 8]);
            name = $sformatf("falling-edge answer, flips %h", FLIPS[index*8 +: 8]);
            expect_verdict(name, script_done[index], script_valid[index], script_above[index],
                           VALID[index], ABOVE[index]);
            if (script_sum[index] !== want_sum)
                fail($sformatf("%s: sum %0d, expected %0d", name, script_sum[index], want_sum));
        end
    endtask

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------

    initial begin
        clk = 1'b0;
        forever #(PERIOD_NS / 2.0) clk = !clk;
    end

    initial begin
        failures = 0;
        vin      = 0.0;
        rst_n    = 1'b0;
        test_en  = 1'b0;
        if (!$value$plusargs("cc_error=%f", cc_error))
            $fatal(1, "khalba_testmode_tb: +cc_error=X is required");
        $display("cc_error %+.3f: Cc %s C0", cc_error, cc_error > 0.0 ? "above" : "below");

        // reset, then the loop in normal operation
        repeat (4) @(posedge clk);
        #(PERIOD_NS / 4.0) rst_n = 1'b1;
        repeat (32) @(posedge clk);

        for (int entry = 0; entry < ENTRIES; entry++) begin
            run_entry(entry);

            // leaving test mode clears the result
            @(posedge clk);
            #(PERIOD_NS / 4.0) test_en = 1'b0;
            repeat (2) @(posedge clk);
            #(PERIOD_NS / 4.0);
            if ({loop_done, loop_valid, loop_above} !== 3'b000 || held_done !== '0 ||
                script_done !== '0 || script_valid !== '0 || script_above !== '0)
                fail($sformatf("entry %0d: done, valid or above still asserted after test_en fell",
                               entry + 1));
            repeat (16) @(posedge clk);
        end

        // re-entry restarts the LFSR from its seed
        if (trace_length[1] != trace_length[0] || trace[1] !== trace[0])
            fail("second entry: prbs sequence differs from the first");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
