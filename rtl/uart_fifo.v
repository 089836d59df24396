// UART transmitter and receiver, each with a byte FIFO of DEPTH entries in flip-flops.
module uart_fifo #(
    parameter DEPTH = 16,
    parameter CLKS_PER_BIT = 4
) (
    input clk,
    input rst_n,

    input tx_push,
    input [7:0] tx_data,
    output tx_full,
    output tx_empty,
    output [$clog2(DEPTH):0] tx_count,

    input rx_pop,
    output [7:0] rx_data,
    output rx_full,
    output rx_empty,
    output [$clog2(DEPTH):0] rx_count,
    output reg rx_overrun,

    output tx,
    input rx
);

    localparam TIMER_BITS = $clog2(CLKS_PER_BIT + 1);
    localparam [TIMER_BITS-1:0] BIT_LAST = CLKS_PER_BIT - 1;
    localparam [TIMER_BITS-1:0] HALF_BIT = (CLKS_PER_BIT - 1) / 2;

    // TRANSMIT FIFO
    wire [7:0] tx_head;
    wire tx_load;

    uart_fifo_buffer #(.DEPTH(DEPTH)) tx_buffer (
        .clk(clk),
        .rst_n(rst_n),
        .push(tx_push),
        .push_data(tx_data),
        .pop(tx_load),
        .head(tx_head),
        .full(tx_full),
        .empty(tx_empty),
        .count(tx_count)
    );

    // TRANSMITTER
    reg [9:0] tx_frame;                 // stop, data and start bits, sent from bit 0
    reg [3:0] tx_bits_left;             // 0 when idle
    reg [TIMER_BITS-1:0] tx_timer;

    wire tx_bit_end = tx_timer == BIT_LAST;

    // the next frame starts as the stop bit ends, so back-to-back bytes leave no idle gap
    assign tx_load = !tx_empty && (tx_bits_left == 4'd0 || (tx_bits_left == 4'd1 && tx_bit_end));
    assign tx = tx_frame[0];

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tx_frame <= 10'h3ff;
            tx_bits_left <= 4'd0;
            tx_timer <= {TIMER_BITS{1'b0}};
        end else if (tx_load) begin
            tx_frame <= {1'b1, tx_head, 1'b0};
            tx_bits_left <= 4'd10;
            tx_timer <= {TIMER_BITS{1'b0}};
        end else if (tx_bits_left != 4'd0) begin
            if (tx_bit_end) begin
                tx_frame <= {1'b1, tx_frame[9:1]};
                tx_bits_left <= tx_bits_left - 4'd1;
                tx_timer <= {TIMER_BITS{1'b0}};
            end else
                tx_timer <= tx_timer + 1'b1;
        end
    end

    // RECEIVER
    reg rx_meta;
    reg rx_sync;
    reg rx_active;
    reg [3:0] rx_bit;                   // 0 start, 1 to 8 data, 9 stop
    reg [TIMER_BITS-1:0] rx_timer;      // cycles to the next sample
    reg [7:0] rx_shift;

    wire rx_sample = rx_active && rx_timer == {TIMER_BITS{1'b0}};
    wire rx_stop = rx_sample && rx_bit == 4'd9;
    wire rx_push = rx_stop && rx_sync;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rx_meta <= 1'b1;
            rx_sync <= 1'b1;
        end else begin
            rx_meta <= rx;
            rx_sync <= rx_meta;
        end
    end

    // a start bit that is high again at its middle was a glitch, and a low stop bit drops the byte
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rx_active <= 1'b0;
            rx_bit <= 4'd0;
            rx_timer <= {TIMER_BITS{1'b0}};
            rx_shift <= 8'd0;
        end else if (!rx_active) begin
            if (!rx_sync) begin
                rx_active <= 1'b1;
                rx_bit <= 4'd0;
                rx_timer <= HALF_BIT;
            end
        end else if (!rx_sample)
            rx_timer <= rx_timer - 1'b1;
        else begin
            rx_timer <= BIT_LAST;
            rx_bit <= rx_bit + 4'd1;
            if (rx_bit == 4'd0 && rx_sync)
                rx_active <= 1'b0;
            else if (rx_stop)
                rx_active <= 1'b0;
            else if (rx_bit != 4'd0)
                rx_shift <= {rx_sync, rx_shift[7:1]};
        end
    end

    // RECEIVE FIFO
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rx_overrun <= 1'b0;
        else
            rx_overrun <= rx_push && rx_full;
    end

    uart_fifo_buffer #(.DEPTH(DEPTH)) rx_buffer (
        .clk(clk),
        .rst_n(rst_n),
        .push(rx_push),
        .push_data(rx_shift),
        .pop(rx_pop),
        .head(rx_data),
        .full(rx_full),
        .empty(rx_empty),
        .count(rx_count)
    );

endmodule

// First-word-fall-through byte FIFO; a push when full and a pop when empty are ignored.
module uart_fifo_buffer #(
    parameter DEPTH = 16
) (
    input clk,
    input rst_n,
    input push,
    input [7:0] push_data,
    input pop,
    output [7:0] head,
    output full,
    output empty,
    output [$clog2(DEPTH):0] count
);

    localparam ADDR_BITS = $clog2(DEPTH);

    // Keep the entries as flops: each one is reset, which a Yosys memory cannot be,
    // and the attribute spares the warning Yosys gives when it converts the array.
    (* mem2reg *) reg [7:0] slots [0:DEPTH-1];
    reg [ADDR_BITS:0] write_pointer;    // one bit wider than the address, to tell full from empty
    reg [ADDR_BITS:0] read_pointer;
    integer i;

    assign count = write_pointer - read_pointer;
    assign full = count == DEPTH;
    assign empty = count == 0;
    assign head = slots[read_pointer[ADDR_BITS-1:0]];

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            write_pointer <= {(ADDR_BITS+1){1'b0}};
            read_pointer <= {(ADDR_BITS+1){1'b0}};
            for (i = 0; i < DEPTH; i = i + 1)
                slots[i] <= 8'd0;
        end else begin
            if (push && !full) begin
                slots[write_pointer[ADDR_BITS-1:0]] <= push_data;
                write_pointer <= write_pointer + 1'b1;
            end
            if (pop && !empty)
                read_pointer <= read_pointer + 1'b1;
        end
    end

endmodule
