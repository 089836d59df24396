// SPI master with a command decoder and a bank of REGISTERS byte registers in flip-flops.
module spi_ctrl #(
    parameter REGISTERS = 28
) (
    input clk,
    input rst_n,

    input cmd_valid,
    input [1:0] cmd_op,
    input [$clog2(REGISTERS)-1:0] cmd_register,
    input [6:0] cmd_address,
    input [7:0] cmd_data,
    output reg busy,
    output reg rx_valid,
    output reg [7:0] rx_data,

    output reg sclk,
    output reg mosi,
    output reg cs_n,
    input miso
);

    localparam INDEX_BITS = $clog2(REGISTERS);
    localparam HALF_PERIOD = 2;         // clk cycles per sclk phase
    localparam TIMER_BITS = $clog2(HALF_PERIOD);
    localparam [TIMER_BITS-1:0] HALF_LAST = HALF_PERIOD - 1;

    localparam [1:0] OP_LOAD = 2'd0,    // bank register from cmd_data
                     OP_WRITE = 2'd1,   // bank register to the slave
                     OP_READ = 2'd2,    // slave to the bank register and rx_data
                     OP_PEEK = 2'd3;    // bank register to rx_data

    localparam [1:0] IDLE = 2'd0,
                     SHIFT = 2'd1,
                     HOLD = 2'd2;

    // mem2reg keeps the bank in flops, each with its reset, which a Yosys memory cannot have
    (* mem2reg *) reg [7:0] bank [0:REGISTERS-1];
    reg [1:0] state;
    reg [TIMER_BITS-1:0] timer;
    reg [3:0] bits_done;                // falling sclk edges of the frame so far
    reg [14:0] frame;                   // bits still to send, next one first
    reg [7:0] received;
    reg reading;
    reg [INDEX_BITS-1:0] target;
    integer i;

    // COMMAND DECODER
    // a register index past the bank reads as zero, and a write to it is lost
    wire in_range = cmd_register < REGISTERS;
    wire [7:0] bank_word = in_range ? bank[cmd_register] : 8'd0;

    wire accept = cmd_valid && state == IDLE;
    wire start = accept && (cmd_op == OP_WRITE || cmd_op == OP_READ);
    wire load = accept && cmd_op == OP_LOAD;
    wire peek = accept && cmd_op == OP_PEEK;
    wire read_command = cmd_op == OP_READ;

    wire half_end = timer == HALF_LAST;
    wire finish = state == HOLD && half_end;
    wire fetched = finish && reading;

    // SPI SEQUENCER
    // mode 0: mosi changes as sclk falls and miso is taken as sclk rises, MSB first;
    // a frame is the read flag, seven address bits and one data byte
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= {TIMER_BITS{1'b0}};
            bits_done <= 4'd0;
            frame <= 15'd0;
            received <= 8'd0;
            reading <= 1'b0;
            target <= {INDEX_BITS{1'b0}};
            busy <= 1'b0;
            cs_n <= 1'b1;
            sclk <= 1'b0;
            mosi <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (start) begin
                        state <= SHIFT;
                        timer <= {TIMER_BITS{1'b0}};
                        bits_done <= 4'd0;
                        frame <= {cmd_address, read_command ? 8'd0 : bank_word};
                        reading <= read_command;
                        target <= cmd_register;
                        busy <= 1'b1;
                        cs_n <= 1'b0;
                        mosi <= read_command;
                    end
                SHIFT:
                    if (!half_end)
                        timer <= timer + 1'b1;
                    else begin
                        timer <= {TIMER_BITS{1'b0}};
                        if (!sclk) begin
                            sclk <= 1'b1;
                            received <= {received[6:0], miso};
                        end else begin
                            sclk <= 1'b0;
                            mosi <= frame[14];
                            frame <= {frame[13:0], 1'b0};
                            bits_done <= bits_done + 4'd1;
                            if (bits_done == 4'd15)
                                state <= HOLD;
                        end
                    end
                default:
                    // HOLD: cs_n stays low for half an sclk period after the last falling edge
                    if (!half_end)
                        timer <= timer + 1'b1;
                    else begin
                        state <= IDLE;
                        timer <= {TIMER_BITS{1'b0}};
                        busy <= 1'b0;
                        cs_n <= 1'b1;
                    end
            endcase
        end
    end

    // REGISTER BANK
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (i = 0; i < REGISTERS; i = i + 1)
                bank[i] <= 8'd0;
        end else if (load)
            bank[cmd_register] <= cmd_data;
        else if (fetched)
            bank[target] <= received;
    end

    // RECEIVED DATA
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rx_valid <= 1'b0;
            rx_data <= 8'd0;
        end else begin
            rx_valid <= peek || fetched;
            if (peek)
                rx_data <= bank_word;
            else if (fetched)
                rx_data <= received;
        end
    end

endmodule
