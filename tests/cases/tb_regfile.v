`timescale 1ns / 1ps

module tb_regfile;

    parameter DEPTH = 26;
    parameter SEED = 1;
    parameter CYCLES = 2000;

    localparam ADDRESS_BITS = $clog2(DEPTH);
    localparam ADDRESSES = 1 << ADDRESS_BITS;
    localparam RESET_CYCLE = CYCLES / 2;
    localparam MIN_EVENTS = CYCLES / 64;
    localparam MAX_REPORTS = 10;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg write_enable = 1'b0;
    reg [ADDRESS_BITS-1:0] write_address = {ADDRESS_BITS{1'b0}};
    reg [7:0] write_data = 8'd0;
    reg [ADDRESS_BITS-1:0] read_address_a = {ADDRESS_BITS{1'b0}};
    reg [ADDRESS_BITS-1:0] read_address_b = {ADDRESS_BITS{1'b0}};
    wire [7:0] read_data_a;
    wire [7:0] read_data_b;

    always #5 clk = ~clk;

`ifdef GATE_LEVEL
    regfile dut (
`else
    regfile #(.DEPTH(DEPTH)) dut (
`endif
        .clk(clk),
        .rst_n(rst_n),
        .write_enable(write_enable),
        .write_address(write_address),
        .write_data(write_data),
        .read_address_a(read_address_a),
        .read_data_a(read_data_a),
        .read_address_b(read_address_b),
        .read_data_b(read_data_b)
    );

    // REFERENCE MODEL
    // The model writes before it reads, which is what the bypass must reproduce, and
    // keeps every address of the bus: those past DEPTH are never written, so read zero.
    reg [7:0] model_words [0:ADDRESSES-1];
    reg [7:0] model_a;
    reg [7:0] model_b;
    reg write_hit;

    // coverage, counted on the edges that the model takes
    reg written [0:DEPTH-1];
    reg stored_read_a [0:DEPTH-1];      // read from storage on port a while not zero
    reg stored_read_b [0:DEPTH-1];
    integer bypasses_a = 0;
    integer bypasses_b = 0;
    integer outside_writes = 0;
    integer outside_reads_a = 0;
    integer outside_reads_b = 0;

    task reset_model;
        integer address;
        begin
            for (address = 0; address < ADDRESSES; address = address + 1)
                model_words[address] = 8'd0;
            model_a = 0;
            model_b = 0;
        end
    endtask

    always @(posedge clk) begin
        if (!rst_n)
            reset_model;
        else begin
            write_hit = write_enable && write_address < DEPTH;
            bypasses_a = bypasses_a + (write_hit && read_address_a == write_address);
            bypasses_b = bypasses_b + (write_hit && read_address_b == write_address);
            outside_writes = outside_writes + (write_enable && write_address >= DEPTH);
            outside_reads_a = outside_reads_a + (read_address_a >= DEPTH);
            outside_reads_b = outside_reads_b + (read_address_b >= DEPTH);
            if (read_address_a < DEPTH && !(write_hit && read_address_a == write_address)
                && model_words[read_address_a] != 0)
                stored_read_a[read_address_a] = 1'b1;
            if (read_address_b < DEPTH && !(write_hit && read_address_b == write_address)
                && model_words[read_address_b] != 0)
                stored_read_b[read_address_b] = 1'b1;

            if (write_hit) begin
                model_words[write_address] = write_data;
                written[write_address] = 1'b1;
            end
            model_a = model_words[read_address_a];
            model_b = model_words[read_address_b];
        end
    end

    // CHECKS
    integer seed;
    integer cycle;
    integer checks = 0;
    integer mismatches = 0;
    integer words_written;
    integer words_read_a;
    integer words_read_b;
    integer i;

    task check_outputs;
        begin
            checks = checks + 2;
            if (read_data_a !== model_a || read_data_b !== model_b) begin
                mismatches = mismatches + 1;
                if (mismatches <= MAX_REPORTS)
                    $display("mismatch cycle %0d: read_data_a %h read_data_b %h, expected %h %h", cycle, read_data_a,
                             read_data_b, model_a, model_b);
            end
        end
    endtask

    // each read port takes the write address one time in eight, to reach the bypass
    task drive;
        begin
            write_enable = ($random(seed) & 3) != 0;
            write_address = $random(seed);
            write_data = $random(seed);
            read_address_a = (($random(seed) & 7) == 0) ? write_address : $random(seed);
            read_address_b = (($random(seed) & 7) == 0) ? write_address : $random(seed);
        end
    endtask

    // STIMULUS
    initial begin
        seed = SEED;
        cycle = -1;
        for (i = 0; i < DEPTH; i = i + 1) begin
            written[i] = 1'b0;
            stored_read_a[i] = 1'b0;
            stored_read_b[i] = 1'b0;
        end
        // a netlist of greater DEPTH would pass a bench with narrower addresses unseen
        checks = checks + 1;
        if ($bits(dut.write_address) != ADDRESS_BITS) begin
            mismatches = mismatches + 1;
            $display("mismatch: %0d address bits at the design, %0d for DEPTH %0d", $bits(dut.write_address),
                     ADDRESS_BITS, DEPTH);
        end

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

        words_written = 0;
        words_read_a = 0;
        words_read_b = 0;
        for (i = 0; i < DEPTH; i = i + 1) begin
            words_written = words_written + written[i];
            words_read_a = words_read_a + stored_read_a[i];
            words_read_b = words_read_b + stored_read_b[i];
        end
        if (words_written < DEPTH || words_read_a < DEPTH || words_read_b < DEPTH) begin
            $display("short of coverage: %0d of %0d words written, %0d and %0d read back on ports a and b",
                     words_written, DEPTH, words_read_a, words_read_b);
            mismatches = mismatches + 1;
        end
        if (bypasses_a < MIN_EVENTS || bypasses_b < MIN_EVENTS) begin
            $display("short of coverage: %0d and %0d bypasses on ports a and b (%0d needed)", bypasses_a, bypasses_b,
                     MIN_EVENTS);
            mismatches = mismatches + 1;
        end
        if (DEPTH < ADDRESSES && (outside_writes < MIN_EVENTS || outside_reads_a < MIN_EVENTS
                                  || outside_reads_b < MIN_EVENTS)) begin
            $display("short of coverage: %0d writes, %0d and %0d reads past DEPTH on ports a and b (%0d needed)",
                     outside_writes, outside_reads_a, outside_reads_b, MIN_EVENTS);
            mismatches = mismatches + 1;
        end
        if (mismatches == 0)
            $display("PASS regfile %0d %0d", DEPTH, checks);
        else
            $display("FAIL regfile %0d %0d", DEPTH, mismatches);
        $finish(0);
    end

endmodule
