// A four-stage pipeline whose paths pass through every cell of the written library.
module pathcheck #(
    parameter WIDTH = 32
) (
    input clk,
    input rst_n,
    input [WIDTH-1:0] din,
    input [2:0] ctl,
    output reg [WIDTH-1:0] dout,
    output reg flag
);

    reg [WIDTH-1:0] s0, s1, s2, s3;
    reg [2:0] c0;
    reg [2:1] c1;

    // stage 1: one select drives a mux per bit, between the word and its rotation
    wire [WIDTH-1:0] rotated = {s0[WIDTH-2:0], s0[WIDTH-1]};
    wire [WIDTH-1:0] picked = c0[0] ? rotated : s0;

    // stage 2: and-or-invert through each input, y = !((a1 & a2) | b1)
    wire [WIDTH-1:0] aoi;
    genvar i;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : g_aoi
            assign aoi[i] = ~((s1[i] & s1[(i + 1) % WIDTH]) | s1[(i + 5) % WIDTH]);
        end
    endgenerate

    // stage 3: three- and two-input nands, and a mux whose select is a data bit
    wire [WIDTH-1:0] mixed;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : g_nand
            wire n3 = ~(s2[i] & s2[(i + 3) % WIDTH] & s2[(i + 7) % WIDTH]);
            wire n2 = ~(s2[(i + 11) % WIDTH] & c1[1]);
            assign mixed[i] = s2[(i + 2) % WIDTH] ? n3 : n2;
        end
    endgenerate

    // ripple across the word
    // Each step passes a three-input nand and an and-or-invert into a mux, so the deepest paths
    // of the design run through every combinational cell.
    localparam STEPS = WIDTH / 8;
    wire [STEPS:0] ripple;
    assign ripple[0] = s2[0];
    generate
        for (i = 0; i < STEPS; i = i + 1) begin : g_ripple
            wire through_nand = ~(ripple[i] & s2[4 * i + 1] & s2[4 * i + 2]);
            wire through_aoi = ~((ripple[i] & s2[4 * i + 3]) | s2[(4 * i + 6) % WIDTH]);
            assign ripple[i + 1] = s2[(4 * i + 5) % WIDTH] ? through_nand : through_aoi;
        end
    endgenerate

    // inverter chain
    // Each inverter is a module of its own, because ABC would fold the chain into one net. The
    // mapping flattens them afterwards, and the last one drives a whole word of gates.
    wire chain1, chain2, chain3, chain4;
    pathcheck_inverter u_chain1 (.a(c1[2]), .y(chain1));
    pathcheck_inverter u_chain2 (.a(chain1), .y(chain2));
    pathcheck_inverter u_chain3 (.a(chain2), .y(chain3));
    pathcheck_inverter u_chain4 (.a(chain3), .y(chain4));

    // Every flop resets to zero, and no constant is driven, because the library has
    // one flop and no tie cell.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s0 <= 0;
            s1 <= 0;
            s2 <= 0;
            s3 <= 0;
            c0 <= 0;
            c1 <= 0;
            dout <= 0;
            flag <= 0;
        end else begin
            s0 <= din;
            c0 <= ctl;
            c1 <= c0[2:1];
            s1 <= picked;
            s2 <= aoi;
            s3 <= mixed ^ {8{ripple[STEPS:1]}};
            dout <= s3 ^ {WIDTH{chain4}};
            flag <= ^s3;
        end
    end

endmodule

(* keep_hierarchy *)
module pathcheck_inverter (
    input a,
    output y
);

    assign y = ~a;

endmodule
