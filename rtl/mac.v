// Unsigned multiply-accumulate with registered operands and a sticky overflow flag.
module mac #(
    parameter WIDTH = 8
) (
    input clk,
    input rst_n,
    input valid,
    input clear,
    input [WIDTH-1:0] a,
    input [WIDTH-1:0] b,
    output reg [2*WIDTH+3:0] acc,
    output reg overflow,
    output reg valid_out
);

    localparam ACC_BITS = 2 * WIDTH + 4;

    // OPERAND STAGE
    reg [WIDTH-1:0] a_q;
    reg [WIDTH-1:0] b_q;
    reg valid_q;
    reg clear_q;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a_q <= {WIDTH{1'b0}};
            b_q <= {WIDTH{1'b0}};
            valid_q <= 1'b0;
            clear_q <= 1'b0;
        end else begin
            a_q <= a;
            b_q <= b;
            valid_q <= valid;
            clear_q <= clear;
        end
    end

    // ACCUMULATE STAGE
    // clear with valid starts the new sum at this product rather than at zero
    wire [ACC_BITS-1:0] base = clear_q ? {ACC_BITS{1'b0}} : acc;
    wire [ACC_BITS-1:0] product = valid_q ? a_q * b_q : {ACC_BITS{1'b0}};
    wire [ACC_BITS:0] sum = base + product;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc <= {ACC_BITS{1'b0}};
            overflow <= 1'b0;
            valid_out <= 1'b0;
        end else begin
            acc <= sum[ACC_BITS-1:0];
            overflow <= (overflow && !clear_q) || sum[ACC_BITS];
            valid_out <= valid_q;
        end
    end

endmodule
