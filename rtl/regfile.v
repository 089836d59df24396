// Register file of DEPTH bytes in flops, with one write port and two registered read ports.
module regfile #(
    parameter DEPTH = 26
) (
    input clk,
    input rst_n,

    input write_enable,
    input [$clog2(DEPTH)-1:0] write_address,
    input [7:0] write_data,

    input [$clog2(DEPTH)-1:0] read_address_a,
    output reg [7:0] read_data_a,

    input [$clog2(DEPTH)-1:0] read_address_b,
    output reg [7:0] read_data_b
);

    // STORAGE
    // Flops rather than a Yosys memory, which has no reset; the attribute also
    // keeps Yosys quiet about turning the array into registers.
    (* mem2reg *) reg [7:0] words [0:DEPTH-1];
    integer i;

    // an address past DEPTH, possible when DEPTH is not a power of two, writes nothing
    wire write_hit = write_enable && write_address < DEPTH;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (i = 0; i < DEPTH; i = i + 1)
                words[i] <= 8'd0;
        end else if (write_hit)
            words[write_address] <= write_data;
    end

    // READ PORTS
    // a read of the word being written returns the new byte, and one past DEPTH reads zero
    wire bypass_a = write_hit && read_address_a == write_address;
    wire bypass_b = write_hit && read_address_b == write_address;
    wire [7:0] stored_a = read_address_a < DEPTH ? words[read_address_a] : 8'd0;
    wire [7:0] stored_b = read_address_b < DEPTH ? words[read_address_b] : 8'd0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data_a <= 8'd0;
            read_data_b <= 8'd0;
        end else begin
            read_data_a <= bypass_a ? write_data : stored_a;
            read_data_b <= bypass_b ? write_data : stored_b;
        end
    end

endmodule
