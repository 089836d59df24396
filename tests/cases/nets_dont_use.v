// AND-OR logic, inverters and a flop with asynchronous reset.
module nets_dont_use #(
    parameter WIDTH = 4
) (
    input clk,
    input rst_n,
    input enable,
    input [WIDTH-1:0] a,
    input [WIDTH-1:0] b,
    output [WIDTH-1:0] masked,
    output [WIDTH-1:0] merged,
    output any_set,
    output reg [WIDTH-1:0] q
);

    assign masked = a & ~b;
    assign merged = ~a | b;
    assign any_set = |(a & b);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            q <= {WIDTH{1'b0}};
        else if (enable)
            q <= masked ^ q;
    end

endmodule
