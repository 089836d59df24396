`timescale 1ns / 1ps

module tb_uart_fifo;

    parameter DEPTH = 16;
    parameter CLKS_PER_BIT = 4;
    parameter SEED = 1;
    parameter CYCLES = 10000;

    localparam COUNT_BITS = $clog2(DEPTH) + 1;
    localparam FRAME = 10 * CLKS_PER_BIT;
    // Edges from the one that starts a frame on tx to the one that puts its byte in the
    // receive FIFO: two synchroniser flops, one edge to see the start bit, then the
    // samples at the middle of each bit up to the stop bit.
    localparam RX_LATENCY = 4 + (CLKS_PER_BIT - 1) / 2 + 9 * CLKS_PER_BIT;
    localparam PHASE_CYCLES = 2048;
    localparam RESET_CYCLE = CYCLES / 2;
    localparam MIN_BYTES = CYCLES / FRAME / 4;
    localparam MAX_REPORTS = 10;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg tx_push = 1'b0;
    reg [7:0] tx_data = 8'd0;
    reg rx_pop = 1'b0;
    wire tx_full;
    wire tx_empty;
    wire [COUNT_BITS-1:0] tx_count;
    wire [7:0] rx_data;
    wire rx_full;
    wire rx_empty;
    wire [COUNT_BITS-1:0] rx_count;
    wire rx_overrun;
    wire tx;

    always #5 clk = ~clk;

`ifdef GATE_LEVEL
    uart_fifo dut (
`else
    uart_fifo #(.DEPTH(DEPTH), .CLKS_PER_BIT(CLKS_PER_BIT)) dut (
`endif
        .clk(clk),
        .rst_n(rst_n),
        .tx_push(tx_push),
        .tx_data(tx_data),
        .tx_full(tx_full),
        .tx_empty(tx_empty),
        .tx_count(tx_count),
        .rx_pop(rx_pop),
        .rx_data(rx_data),
        .rx_full(rx_full),
        .rx_empty(rx_empty),
        .rx_count(rx_count),
        .rx_overrun(rx_overrun),
        .tx(tx),
        .rx(tx)                         // loopback
    );

    // REFERENCE MODEL
    reg [7:0] tx_queue [0:DEPTH-1];
    reg [7:0] rx_queue [0:DEPTH-1];
    integer tx_head;
    integer tx_queued;
    integer rx_head;
    integer rx_queued;
    integer edge_number;
    integer frame_cycle;                // -1 when the line is idle
    reg [9:0] frame_bits;
    reg [7:0] wire_byte [0:3];          // bytes on the line, oldest first
    integer wire_due [0:3];
    integer wire_first;
    integer wire_bytes;
    reg expected_overrun;
    reg arrived;
    reg loaded;
    reg popped;

    task reset_model;
        begin
            tx_head = 0;
            tx_queued = 0;
            rx_head = 0;
            rx_queued = 0;
            edge_number = 0;
            frame_cycle = -1;
            frame_bits = 10'h3ff;
            wire_first = 0;
            wire_bytes = 0;
            expected_overrun = 0;
        end
    endtask

    always @(posedge clk) begin
        if (!rst_n)
            reset_model;
        else begin
            edge_number = edge_number + 1;

            // receive side, on the counts before this edge
            arrived = wire_bytes > 0 && wire_due[wire_first] == edge_number;
            popped = rx_pop && rx_queued > 0;
            expected_overrun = arrived && rx_queued == DEPTH;
            if (arrived && rx_queued < DEPTH) begin
                rx_queue[(rx_head + rx_queued) % DEPTH] = wire_byte[wire_first];
                rx_queued = rx_queued + 1;
            end
            if (arrived) begin
                wire_first = (wire_first + 1) % 4;
                wire_bytes = wire_bytes - 1;
            end
            if (popped) begin
                rx_head = (rx_head + 1) % DEPTH;
                rx_queued = rx_queued - 1;
            end

            // transmit side
            loaded = tx_queued > 0 && (frame_cycle < 0 || frame_cycle == FRAME - 1);
            if (tx_push && tx_queued < DEPTH) begin
                tx_queue[(tx_head + tx_queued) % DEPTH] = tx_data;
                tx_queued = tx_queued + 1;
            end
            if (loaded) begin
                frame_bits = {1'b1, tx_queue[tx_head], 1'b0};
                frame_cycle = 0;
                wire_byte[(wire_first + wire_bytes) % 4] = tx_queue[tx_head];
                wire_due[(wire_first + wire_bytes) % 4] = edge_number + RX_LATENCY;
                wire_bytes = wire_bytes + 1;
                tx_head = (tx_head + 1) % DEPTH;
                tx_queued = tx_queued - 1;
            end else if (frame_cycle == FRAME - 1)
                frame_cycle = -1;
            else if (frame_cycle >= 0)
                frame_cycle = frame_cycle + 1;
        end
    end

    // CHECKS
    integer seed;
    integer cycle;
    integer checks = 0;
    integer mismatches = 0;
    integer bytes_received = 0;
    integer overruns = 0;
    integer tx_fills = 0;
    integer rx_fills = 0;
    reg expected_tx;

    task report;
        input [8*16-1:0] name;
        input integer value;
        input integer expected;
        begin
            mismatches = mismatches + 1;
            if (mismatches <= MAX_REPORTS)
                $display("mismatch cycle %0d: %0s %0d, expected %0d", cycle, name, value, expected);
        end
    endtask

    task check_outputs;
        begin
            expected_tx = frame_cycle < 0 ? 1'b1 : frame_bits[frame_cycle / CLKS_PER_BIT];
            checks = checks + 8;
            if (tx !== expected_tx) report("tx", tx, expected_tx);
            if (tx_count !== tx_queued) report("tx_count", tx_count, tx_queued);
            if (tx_full !== (tx_queued == DEPTH)) report("tx_full", tx_full, tx_queued == DEPTH);
            if (tx_empty !== (tx_queued == 0)) report("tx_empty", tx_empty, tx_queued == 0);
            if (rx_count !== rx_queued) report("rx_count", rx_count, rx_queued);
            if (rx_full !== (rx_queued == DEPTH)) report("rx_full", rx_full, rx_queued == DEPTH);
            if (rx_empty !== (rx_queued == 0)) report("rx_empty", rx_empty, rx_queued == 0);
            if (rx_overrun !== expected_overrun) report("rx_overrun", rx_overrun, expected_overrun);
            if (rx_queued > 0) begin
                checks = checks + 1;
                if (rx_data !== rx_queue[rx_head])
                    report("rx_data", rx_data, rx_queue[rx_head]);
            end
            overruns = overruns + expected_overrun;
            tx_fills = tx_fills + (tx_queued == DEPTH);
            rx_fills = rx_fills + (rx_queued == DEPTH);
        end
    endtask

    // steady flow, receive overrun, drain, sparse traffic
    task drive;
        integer push_draw;
        integer pop_draw;
        begin
            push_draw = $random(seed) & 63;
            pop_draw = $random(seed) & 63;
            tx_data = $random(seed);
            case ((cycle + 1) / PHASE_CYCLES % 4)
                0: begin
                    tx_push = push_draw < 32;
                    rx_pop = pop_draw < 32;
                end
                1: begin
                    tx_push = push_draw < 32;
                    rx_pop = 1'b0;
                end
                2: begin
                    tx_push = 1'b0;
                    rx_pop = pop_draw < 32;
                end
                default: begin
                    tx_push = push_draw == 0;
                    rx_pop = pop_draw < 8;
                end
            endcase
            if (rx_pop && rx_queued > 0 && rx_data === rx_queue[rx_head])
                bytes_received = bytes_received + 1;
        end
    endtask

    // STIMULUS
    initial begin
        seed = SEED;
        cycle = -1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        drive;
        for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
            @(negedge clk);
            check_outputs;
            if (cycle == RESET_CYCLE) begin
                rst_n = 1'b0;
                // the kit's unit-delay cell models can take more than one unit from reset to a port
                #3;
                reset_model;
                check_outputs;
            end
            if (cycle == RESET_CYCLE + 2)
                rst_n = 1'b1;
            drive;
        end

        if (bytes_received < MIN_BYTES || overruns == 0 || tx_fills == 0 || rx_fills == 0) begin
            $display("short of coverage: %0d bytes popped (%0d needed), %0d overruns, %0d cycles tx full, %0d rx full",
                     bytes_received, MIN_BYTES, overruns, tx_fills, rx_fills);
            mismatches = mismatches + 1;
        end
        if (mismatches == 0)
            $display("PASS uart_fifo %0d %0d", DEPTH, checks);
        else
            $display("FAIL uart_fifo %0d %0d", DEPTH, mismatches);
        $finish(0);
    end

endmodule
