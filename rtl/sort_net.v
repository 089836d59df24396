// Bitonic sorting network for COUNT unsigned elements, with one pipeline stage before the last merge.
module sort_net #(
    parameter WIDTH = 8,
    parameter COUNT = 8                 // a power of two, at least 4
) (
    input clk,
    input rst_n,
    input valid,
    input [COUNT*WIDTH-1:0] data,       // element i in bits i*WIDTH and up
    output reg [COUNT*WIDTH-1:0] sorted,    // smallest element in the lowest bits
    output reg valid_out
);

    localparam BITS = COUNT * WIDTH;
    localparam LEVELS = $clog2(COUNT);

    // INPUT STAGE
    reg [BITS-1:0] data_q;
    reg valid_q;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data_q <= {BITS{1'b0}};
            valid_q <= 1'b0;
        end else begin
            data_q <= data;
            valid_q <= valid;
        end
    end

    // BITONIC RUNS
    wire [BITS-1:0] runs;

    sort_net_levels #(.WIDTH(WIDTH), .COUNT(COUNT), .FIRST(1), .LAST(LEVELS - 1)) run_levels (
        .lanes_in(data_q),
        .lanes_out(runs)
    );

    // PIPELINE STAGE
    reg [BITS-1:0] runs_q;
    reg valid_runs;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            runs_q <= {BITS{1'b0}};
            valid_runs <= 1'b0;
        end else begin
            runs_q <= runs;
            valid_runs <= valid_q;
        end
    end

    // FINAL MERGE
    wire [BITS-1:0] merged;

    sort_net_levels #(.WIDTH(WIDTH), .COUNT(COUNT), .FIRST(LEVELS), .LAST(LEVELS)) merge_level (
        .lanes_in(runs_q),
        .lanes_out(merged)
    );

    // OUTPUT STAGE
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sorted <= {BITS{1'b0}};
            valid_out <= 1'b0;
        end else begin
            sorted <= merged;
            valid_out <= valid_runs;
        end
    end

endmodule

// Levels FIRST to LAST of a bitonic sort, as compare-and-exchange steps without registers.
module sort_net_levels #(
    parameter WIDTH = 8,
    parameter COUNT = 8,
    parameter FIRST = 1,
    parameter LAST = 3
) (
    input [COUNT*WIDTH-1:0] lanes_in,
    output [COUNT*WIDTH-1:0] lanes_out
);

    localparam BITS = COUNT * WIDTH;
    localparam STEPS = (LAST * (LAST + 1) - FIRST * (FIRST - 1)) / 2;

    // Level L merges runs of 2**L elements in L steps, at distances 2**(L-1) down to 1. Runs whose
    // index has bit L set sort downwards, so that each pair of runs forms a bitonic sequence for
    // the next level; at the last level no index has that bit and every run sorts upwards.
    wire [(STEPS+1)*BITS-1:0] lanes;    // step s reads slot s and writes slot s + 1

    assign lanes[BITS-1:0] = lanes_in;
    assign lanes_out = lanes[STEPS*BITS +: BITS];

    // COMPARE AND EXCHANGE
    genvar level, step, lane;
    generate
        for (level = FIRST; level <= LAST; level = level + 1) begin : levels
            for (step = 0; step < level; step = step + 1) begin : steps
                localparam SLOT = (level * (level - 1) - FIRST * (FIRST - 1)) / 2 + step;
                localparam DISTANCE = 1 << (level - 1 - step);
                for (lane = 0; lane < COUNT; lane = lane + 1) begin : lanes_of_step
                    if ((lane & DISTANCE) == 0) begin : exchange
                        localparam DOWN = ((lane >> level) & 1) != 0;
                        wire [WIDTH-1:0] lower = lanes[SLOT*BITS + lane*WIDTH +: WIDTH];
                        wire [WIDTH-1:0] upper = lanes[SLOT*BITS + (lane+DISTANCE)*WIDTH +: WIDTH];
                        wire swap = DOWN ? lower < upper : lower > upper;

                        assign lanes[(SLOT+1)*BITS + lane*WIDTH +: WIDTH] = swap ? upper : lower;
                        assign lanes[(SLOT+1)*BITS + (lane+DISTANCE)*WIDTH +: WIDTH] = swap ? lower : upper;
                    end
                end
            end
        end
    endgenerate

endmodule
