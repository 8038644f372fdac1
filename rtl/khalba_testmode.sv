// ------------------------------------------------------------------------------
// khalba_testmode.sv  --  bridge trim direction correlator
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module khalba_testmode #(
    parameter int unsigned SETTLE_CYCLES = 4096,
    parameter int unsigned EDGES         = 8,
    parameter int unsigned MARGIN        = EDGES / 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic comp,
    output logic prbs,
    output logic above,
    output logic valid,
    output logic done
);

    localparam int unsigned COUNT_BITS = $clog2(SETTLE_CYCLES + 1);
    localparam int unsigned EDGE_BITS  = $clog2(EDGES + 1);
    localparam int unsigned SUM_BITS   = $clog2(EDGES + 1) + 1;
    // The first eight edges from this seed come within nine LFSR steps
    // (36 clocks); from 7'h01 they take eighteen.
    localparam logic [6:0]  SEED       = 7'h73;
    localparam logic signed [SUM_BITS-1:0] LIMIT = SUM_BITS'(MARGIN);

    typedef enum logic [1:0] {IDLE, SETTLE, ACCUM, DONE} state_t;

    state_t                     state;
    logic [COUNT_BITS-1:0]      count;
    logic [1:0]                 phase;
    logic [6:0]                 lfsr;
    logic                       feedback;
    logic [EDGE_BITS-1:0]       launched;
    logic [EDGE_BITS-1:0]       edges;
    logic                       prbs_d1;
    logic                       prbs_d2;
    logic                       comp_fall;
    logic signed [SUM_BITS-1:0] sum;

    // comparator capture
    // Taken on the falling edge, half a clock after the decision: a rising-edge
    // capture would read the previous decision or race the comparator.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) comp_fall <= 1'b0;
        else        comp_fall <= comp;
    end

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
        end else if (!test_en) begin
            state <= IDLE;
            count <= '0;
        end else begin
            case (state)
                IDLE: begin
                    state <= SETTLE;
                    count <= '0;
                end
                SETTLE: begin
                    if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) state <= ACCUM;
                    else                                         count <= count + 1'b1;
                end
                ACCUM: begin
                    if (edges == EDGE_BITS'(EDGES)) state <= DONE;
                end
                default: state <= DONE;
            endcase
        end
    end

    // drive pattern
    // The LFSR advances once every four clocks, so each bit lasts one resonator
    // period and the drive has a null at fc. It stops after an even number of
    // edges, and edges of one signal alternate, so rising and falling edges are
    // equal in number and a stuck comparator sums to zero. Every entry into test
    // mode restarts it from the seed, so each measurement sees the same pattern.
    assign feedback = lfsr[6] ^ lfsr[5];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= '0;
            lfsr     <= SEED;
            launched <= '0;
        end else if (state == ACCUM) begin
            if (launched != EDGE_BITS'(EDGES)) begin
                phase <= phase + 1'b1;
                if (phase == 2'd3) begin
                    lfsr <= {lfsr[5:0], feedback};
                    if (feedback != lfsr[0]) launched <= launched + 1'b1;
                end
            end
        end else if (state != DONE) begin
            phase    <= '0;
            lfsr     <= SEED;
            launched <= '0;
        end
    end

    assign prbs = lfsr[0];

    // edge history
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prbs_d1 <= SEED[0];
            prbs_d2 <= SEED[0];
        end else begin
            prbs_d1 <= prbs;
            prbs_d2 <= prbs_d1;
        end
    end

    // correlator
    // At this edge prbs_d1 and prbs_d2 hold the DAC bit after and before the
    // edge launched a clock before comp_fall was taken.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum   <= '0;
            edges <= '0;
        end else if (state == ACCUM) begin
            if (prbs_d1 != prbs_d2 && edges != EDGE_BITS'(EDGES)) begin
                edges <= edges + 1'b1;
                if (prbs_d1 == comp_fall) sum <= sum + 1'b1;
                else                      sum <= sum - 1'b1;
            end
        end else if (state != DONE) begin
            sum   <= '0;
            edges <= '0;
        end
    end

    // result
    // A positive sum means the sense step follows the DAC edge, so C0 exceeds
    // Cc: above is asserted only for Cc above C0, which gives a negative sum.
    // A sum inside the margin gives no decision.
    assign done  = (state == DONE);
    assign valid = done && (sum >= LIMIT || sum <= -LIMIT);
    assign above = valid && (sum < 0);

endmodule
