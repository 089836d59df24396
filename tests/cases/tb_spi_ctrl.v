`timescale 1ns / 1ps

module tb_spi_ctrl;

    parameter REGISTERS = 28;
    parameter SEED = 1;
    parameter CYCLES = 6000;

    localparam INDEX_BITS = $clog2(REGISTERS);
    localparam INDEXES = 1 << INDEX_BITS;
    localparam HALF_PERIOD = 2;
    // Edges from the one that starts a frame: cs_n falls on edge 0, sclk rises every
    // 2 * HALF_PERIOD edges from edge HALF_PERIOD, and cs_n rises half a period after
    // the 16th falling edge.
    localparam SCLK_EDGES = 32 * HALF_PERIOD;
    localparam FRAME_END = SCLK_EDGES + HALF_PERIOD;
    localparam RESET_CYCLE = CYCLES / 2;
    localparam MIN_FRAMES = CYCLES / (FRAME_END + 1) / 6;
    localparam MIN_LOCAL = CYCLES / 16;
    localparam PHASE_CYCLES = 256;
    localparam MAX_REPORTS = 10;

    localparam [1:0] OP_LOAD = 2'd0,
                     OP_WRITE = 2'd1,
                     OP_READ = 2'd2,
                     OP_PEEK = 2'd3;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg cmd_valid = 1'b0;
    reg [1:0] cmd_op = OP_LOAD;
    reg [INDEX_BITS-1:0] cmd_register = {INDEX_BITS{1'b0}};
    reg [6:0] cmd_address = 7'd0;
    reg [7:0] cmd_data = 8'd0;
    wire busy;
    wire rx_valid;
    wire [7:0] rx_data;
    wire sclk;
    wire mosi;
    wire cs_n;
    reg miso = 1'b0;

    always #5 clk = ~clk;

`ifdef GATE_LEVEL
    spi_ctrl dut (
`else
    spi_ctrl #(.REGISTERS(REGISTERS)) dut (
`endif
        .clk(clk),
        .rst_n(rst_n),
        .cmd_valid(cmd_valid),
        .cmd_op(cmd_op),
        .cmd_register(cmd_register),
        .cmd_address(cmd_address),
        .cmd_data(cmd_data),
        .busy(busy),
        .rx_valid(rx_valid),
        .rx_data(rx_data),
        .sclk(sclk),
        .mosi(mosi),
        .cs_n(cs_n),
        .miso(miso)
    );

    integer seed;
    integer i;

    // SPI SLAVE
    // It works from the pins the DUT drives, sampled between clock edges: mosi is taken
    // as sclk rises and miso changes as sclk falls. A frame that cs_n ends before its
    // 16th bit writes nothing, and miso is random outside the data byte of a read.
    // A data bit is also replaced by a random one once sclk has risen, so that a master
    // taking miso at the falling edge, a race with the slave in mode 0, reads noise.
    reg [7:0] slave_memory [0:127];
    reg slave_written [0:127];          // by a frame since the start of the run
    reg [15:0] slave_shift;
    integer slave_bits;
    reg slave_reading;
    reg [6:0] slave_address;
    reg last_sclk;

    task slave_step;
        begin
            if (cs_n !== 1'b0) begin
                if (slave_bits == 16 && !slave_reading) begin
                    slave_memory[slave_address] = slave_shift[7:0];
                    slave_written[slave_address] = 1'b1;
                end
                slave_bits = 0;
                miso = $random(seed);
            end else if (sclk === 1'b1 && last_sclk === 1'b0) begin
                slave_shift = {slave_shift[14:0], mosi};
                slave_bits = slave_bits + 1;
                miso = $random(seed);
                if (slave_bits == 8) begin
                    slave_reading = slave_shift[7];
                    slave_address = slave_shift[6:0];
                end
            end else if (sclk === 1'b0 && last_sclk === 1'b1) begin
                if (slave_reading && slave_bits >= 8 && slave_bits < 16)
                    miso = slave_memory[slave_address][15 - slave_bits];
                else
                    miso = $random(seed);
            end
            last_sclk = sclk;
        end
    endtask

    // REFERENCE MODEL
    // a register index past the bank loads nothing and reads as zero
    reg [7:0] model_bank [0:INDEXES-1];
    reg model_fetched [0:INDEXES-1];    // last written by a read, not a load
    reg register_sent [0:INDEXES-1];    // by a peek or a write frame, over the whole run
    integer transfer;                   // edges since the frame started, -1 when idle
    reg [15:0] model_frame;
    reg model_reading;
    reg [6:0] model_address;
    integer model_target;
    reg model_rx_valid;
    reg [7:0] model_rx_data;
    integer reads = 0;
    integer writes = 0;
    integer round_trips = 0;
    integer loads = 0;
    integer peeks = 0;
    integer fetched_used = 0;
    integer outside = 0;

    task reset_model;
        begin
            for (i = 0; i < INDEXES; i = i + 1) begin
                model_bank[i] = 8'd0;
                model_fetched[i] = 1'b0;
            end
            transfer = -1;
            model_frame = 16'd0;
            model_reading = 1'b0;
            model_address = 7'd0;
            model_target = 0;
            model_rx_valid = 1'b0;
            model_rx_data = 8'd0;
        end
    endtask

    function [7:0] bank_word;
        input integer index;
        begin
            bank_word = index < REGISTERS ? model_bank[index] : 8'd0;
        end
    endfunction

    always @(posedge clk) begin
        if (!rst_n)
            reset_model;
        else begin
            model_rx_valid = 1'b0;
            if (transfer >= 0) begin
                transfer = transfer + 1;
                if (transfer == FRAME_END) begin
                    transfer = -1;
                    if (model_reading) begin
                        model_rx_data = slave_memory[model_address];
                        model_rx_valid = 1'b1;
                        if (model_target < REGISTERS) begin
                            model_bank[model_target] = model_rx_data;
                            model_fetched[model_target] = 1'b1;
                        end
                        reads = reads + 1;
                        round_trips = round_trips + slave_written[model_address];
                    end else
                        writes = writes + 1;
                end
            end else if (cmd_valid) begin
                if ((cmd_op == OP_WRITE || cmd_op == OP_PEEK) && cmd_register < REGISTERS && model_fetched[cmd_register])
                    fetched_used = fetched_used + 1;
                if (cmd_op == OP_WRITE || cmd_op == OP_PEEK)
                    register_sent[cmd_register] = 1'b1;
                outside = outside + (cmd_register >= REGISTERS);
                case (cmd_op)
                    OP_LOAD: begin
                        if (cmd_register < REGISTERS) begin
                            model_bank[cmd_register] = cmd_data;
                            model_fetched[cmd_register] = 1'b0;
                        end
                        loads = loads + 1;
                    end
                    OP_PEEK: begin
                        model_rx_data = bank_word(cmd_register);
                        model_rx_valid = 1'b1;
                        peeks = peeks + 1;
                    end
                    default: begin
                        transfer = 0;
                        model_reading = cmd_op == OP_READ;
                        model_address = cmd_address;
                        model_target = cmd_register;
                        model_frame = {model_reading, cmd_address, model_reading ? 8'd0 : bank_word(cmd_register)};
                    end
                endcase
            end
        end
    end

    // CHECKS
    integer cycle;
    integer checks = 0;
    integer mismatches = 0;
    integer ignored = 0;
    integer registers_unsent = 0;
    reg expected_sclk;
    reg expected_mosi;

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
            expected_sclk = transfer >= HALF_PERIOD && (transfer - HALF_PERIOD) % (2 * HALF_PERIOD) < HALF_PERIOD;
            expected_mosi = transfer >= 0 && transfer < SCLK_EDGES && model_frame[15 - transfer / (2 * HALF_PERIOD)];
            checks = checks + 6;
            if (busy !== (transfer >= 0)) report("busy", busy, transfer >= 0);
            if (cs_n !== (transfer < 0)) report("cs_n", cs_n, transfer < 0);
            if (sclk !== expected_sclk) report("sclk", sclk, expected_sclk);
            if (mosi !== expected_mosi) report("mosi", mosi, expected_mosi);
            if (rx_valid !== model_rx_valid) report("rx_valid", rx_valid, model_rx_valid);
            if (rx_data !== model_rx_data) report("rx_data", rx_data, model_rx_data);
        end
    endtask

    // A frame takes FRAME_END cycles and a load or peek one, so one phase in four holds
    // only loads and peeks, to reach every register of a large bank. Slave addresses are
    // mostly eight, so that reads find bytes that writes left.
    task drive;
        integer op_draw;
        begin
            op_draw = $random(seed) & 15;
            cmd_valid = ($random(seed) & 3) != 0;
            if ((cycle + 1) / PHASE_CYCLES % 4 == 0)
                cmd_op = op_draw < 8 ? OP_LOAD : OP_PEEK;
            else
                cmd_op = op_draw < 6 ? OP_LOAD : op_draw < 9 ? OP_WRITE : op_draw < 12 ? OP_READ : OP_PEEK;
            cmd_register = $random(seed);
            cmd_address = ($random(seed) & 3) == 0 ? $random(seed) : $random(seed) & 7;
            cmd_data = $random(seed);
            if (cmd_valid && transfer >= 0)
                ignored = ignored + 1;
        end
    endtask

    // STIMULUS
    initial begin
        seed = SEED;
        cycle = -1;
        for (i = 0; i < 128; i = i + 1) begin
            slave_memory[i] = $random(seed);
            slave_written[i] = 1'b0;
        end
        for (i = 0; i < INDEXES; i = i + 1)
            register_sent[i] = 1'b0;
        slave_shift = 16'd0;
        slave_bits = 0;
        slave_reading = 1'b0;
        slave_address = 7'd0;
        last_sclk = 1'b0;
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
            slave_step;
            drive;
        end

        if (writes < MIN_FRAMES || reads < MIN_FRAMES || round_trips == 0) begin
            $display("short of coverage: %0d write and %0d read frames (%0d each needed), %0d reads of a written byte",
                     writes, reads, MIN_FRAMES, round_trips);
            mismatches = mismatches + 1;
        end
        if (loads < MIN_LOCAL || peeks < MIN_LOCAL || fetched_used == 0 || ignored < CYCLES / 4) begin
            $display("short of coverage: %0d loads and %0d peeks (%0d each needed), %0d uses of a read byte, %0d commands while busy",
                     loads, peeks, MIN_LOCAL, fetched_used, ignored);
            mismatches = mismatches + 1;
        end
        for (i = 0; i < REGISTERS; i = i + 1)
            registers_unsent = registers_unsent + !register_sent[i];
        if (registers_unsent != 0) begin
            $display("short of coverage: %0d bank registers never peeked or written to the slave", registers_unsent);
            mismatches = mismatches + 1;
        end
        if (REGISTERS < INDEXES && outside < MIN_LOCAL / 16) begin
            $display("short of coverage: %0d commands past the bank (%0d needed)", outside, MIN_LOCAL / 16);
            mismatches = mismatches + 1;
        end
        if (mismatches == 0)
            $display("PASS spi_ctrl %0d %0d", REGISTERS, checks);
        else
            $display("FAIL spi_ctrl %0d %0d", REGISTERS, mismatches);
        $finish(0);
    end

endmodule
