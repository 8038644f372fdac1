// ------------------------------------------------------------------------------
// khalba_testmode_cosim.sv  --  vector wrapper for ngspice d_cosim
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps ports by position, so the wrapper offers exactly one input
// vector and one output vector. One correlator is placed for each part on the
// testbench, and every part's sum and edge count are brought out for the report.
//   in  = {rst_n, clk, test_en, comp[PARTS-1:0]}
//   out = {edges[PARTS-1]..edges[0], sum[PARTS-1]..sum[0],
//          prbs[PARTS-1:0], above[PARTS-1:0], valid[PARTS-1:0], done[PARTS-1:0]}
module khalba_testmode_cosim #(
    parameter int unsigned SETTLE_CYCLES = 4096,
    parameter int unsigned PARTS         = 2,
    parameter int unsigned SUM_BITS      = 8,
    parameter int unsigned EDGE_BITS     = 4
) (
    input  logic [PARTS+2:0]                            in,
    output logic [PARTS*(EDGE_BITS+SUM_BITS+4)-1:0]     out
);

    localparam int unsigned FLAGS = 4 * PARTS;

    logic [PARTS-1:0] prbs;
    logic [PARTS-1:0] above;
    logic [PARTS-1:0] valid;
    logic [PARTS-1:0] done;

    for (genvar part = 0; part < PARTS; part++) begin : correlator
        khalba_testmode #(.SETTLE_CYCLES(SETTLE_CYCLES)) core (
            .clk     (in[PARTS+1]),
            .rst_n   (in[PARTS+2]),
            .test_en (in[PARTS]),
            .comp    (in[part]),
            .prbs    (prbs[part]),
            .above   (above[part]),
            .valid   (valid[part]),
            .done    (done[part])
        );

        assign out[FLAGS + part*SUM_BITS +: SUM_BITS] = SUM_BITS'(core.sum);
        assign out[FLAGS + PARTS*SUM_BITS + part*EDGE_BITS +: EDGE_BITS] = EDGE_BITS'(core.edges);
    end

    assign out[FLAGS-1:0] = {prbs, above, valid, done};

endmodule
