// One substitution and mixing round per cycle on a loaded state, under a round key from outside.
module mix_round #(
    parameter WIDTH = 128
) (
    input clk,
    input rst_n,
    input load,
    input [WIDTH-1:0] data,             // the new state with load, else the round key
    output reg [WIDTH-1:0] state,
    output reg [3:0] round_count,
    output reg valid
);

    localparam [3:0] ROUNDS = 4'd10;
    localparam NEAR = 3;
    localparam FAR = WIDTH / 2 + 1;

    // SUBSTITUTION LAYER
    function [3:0] sbox;
        input [3:0] nibble;
        begin
            case (nibble)
                4'h0: sbox = 4'h3;
                4'h1: sbox = 4'h5;
                4'h2: sbox = 4'hF;
                4'h3: sbox = 4'h0;
                4'h4: sbox = 4'hA;
                4'h5: sbox = 4'h6;
                4'h6: sbox = 4'hE;
                4'h7: sbox = 4'h4;
                4'h8: sbox = 4'hD;
                4'h9: sbox = 4'hB;
                4'hA: sbox = 4'h7;
                4'hB: sbox = 4'h8;
                4'hC: sbox = 4'h9;
                4'hD: sbox = 4'hC;
                4'hE: sbox = 4'h2;
                4'hF: sbox = 4'h1;
            endcase
        end
    endfunction

    wire [WIDTH-1:0] keyed = state ^ data;
    wire [WIDTH-1:0] substituted;

    genvar n;
    generate
        for (n = 0; n < WIDTH / 4; n = n + 1) begin : nibbles
            assign substituted[4*n +: 4] = sbox(keyed[4*n +: 4]);
        end
    endgenerate

    // MIXING LAYER
    // Each bit takes two others, three places and half the word below it, so that a round
    // spreads each S-box over the far side of the state; with these offsets the layer is
    // invertible at 16, 32, 48, 64, 128 and 256 bits but not at 56 or 112.
    wire [WIDTH-1:0] near_copy = {substituted[WIDTH-1-NEAR:0], substituted[WIDTH-1:WIDTH-NEAR]};
    wire [WIDTH-1:0] far_copy = {substituted[WIDTH-1-FAR:0], substituted[WIDTH-1:WIDTH-FAR]};
    wire [WIDTH-1:0] mixed = substituted ^ near_copy ^ far_copy;

    // STATE AND ROUND COUNT
    // a load wins over a round; after ROUNDS rounds the state holds until the next load
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= {WIDTH{1'b0}};
            round_count <= 4'd0;
            valid <= 1'b0;
        end else if (load) begin
            state <= data;
            round_count <= 4'd0;
            valid <= 1'b0;
        end else if (!valid) begin
            state <= mixed;
            round_count <= round_count + 4'd1;
            valid <= round_count == ROUNDS - 4'd1;
        end
    end

endmodule
