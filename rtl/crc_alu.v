// Word-parallel CRC register and a small ALU, both with registered outputs.
module crc_alu #(
    parameter WIDTH = 32,
    parameter [WIDTH-1:0] POLY = (WIDTH == 64) ? 64'h42F0E1EBA9EA3693 :
                                 (WIDTH == 32) ? 32'h04C11DB7 : 16'h1021
) (
    input clk,
    input rst_n,

    input crc_init,
    input crc_valid,
    input [WIDTH-1:0] data,
    output reg [WIDTH-1:0] crc,

    input [2:0] op,
    input [WIDTH-1:0] a,
    input [WIDTH-1:0] b,
    output reg [WIDTH-1:0] result,
    output reg carry
);

    localparam [2:0] OP_ADD = 3'd0,
                     OP_SUB = 3'd1,
                     OP_AND = 3'd2,
                     OP_OR  = 3'd3,
                     OP_XOR = 3'd4,
                     OP_SHL = 3'd5,
                     OP_SHR = 3'd6,
                     OP_CMP = 3'd7;

    // CRC
    // MSB first, no reflection and no final inversion; the register starts at all ones
    function [WIDTH-1:0] crc_fold;
        input [WIDTH-1:0] state;
        input [WIDTH-1:0] word;
        integer i;
        begin
            crc_fold = state ^ word;
            for (i = 0; i < WIDTH; i = i + 1)
                crc_fold = crc_fold[WIDTH-1] ? (crc_fold << 1) ^ POLY : crc_fold << 1;
        end
    endfunction

    wire [WIDTH-1:0] crc_base = crc_init ? {WIDTH{1'b1}} : crc;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            crc <= {WIDTH{1'b1}};
        else if (crc_valid)
            crc <= crc_fold(crc_base, data);
        else
            crc <= crc_base;
    end

    // ALU
    wire [WIDTH:0] sum = {1'b0, a} + {1'b0, b};
    wire [WIDTH:0] difference = {1'b0, a} - {1'b0, b};
    wire [2:0] shift = b[2:0];
    wire below = difference[WIDTH];

    reg [WIDTH-1:0] next_result;
    reg next_carry;

    always @(*) begin
        next_carry = 1'b0;
        next_result = {WIDTH{1'b0}};
        case (op)
            OP_ADD: {next_carry, next_result} = sum;
            OP_SUB: {next_carry, next_result} = difference;
            OP_AND: next_result = a & b;
            OP_OR:  next_result = a | b;
            OP_XOR: next_result = a ^ b;
            OP_SHL: next_result = a << shift;
            OP_SHR: next_result = a >> shift;
            OP_CMP: next_result = {{(WIDTH-2){1'b0}}, a == b, below};
        endcase
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            result <= {WIDTH{1'b0}};
            carry <= 1'b0;
        end else begin
            result <= next_result;
            carry <= next_carry;
        end
    end

endmodule
