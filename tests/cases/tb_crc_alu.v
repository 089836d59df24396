`timescale 1ns / 1ps

module tb_crc_alu;

    parameter WIDTH = 32;
    parameter SEED = 1;
    parameter CYCLES = 2000;

    localparam [WIDTH-1:0] POLY = (WIDTH == 16) ? 16'h1021 :
                                  (WIDTH == 32) ? 32'h04C11DB7 : 64'h42F0E1EBA9EA3693;
    localparam RESET_CYCLE = CYCLES / 2;
    localparam MAX_REPORTS = 10;

    // Known answer: ASCII "12345678" fed MSB first from all ones, as worked out byte by
    // byte outside this bench; it ties the polynomial and the bit order to the CRC catalogue.
    localparam [63:0] MESSAGE = 64'h3132333435363738;
    localparam MESSAGE_WORDS = 64 / WIDTH;
    localparam [WIDTH-1:0] MESSAGE_CRC = (WIDTH == 16) ? 16'hA12B :
                                         (WIDTH == 32) ? 32'h49E3C2FB : 64'hCB9E4A0B1E7BF3B9;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg crc_init = 1'b0;
    reg crc_valid = 1'b0;
    reg [WIDTH-1:0] data = {WIDTH{1'b0}};
    reg [2:0] op = 3'd0;
    reg [WIDTH-1:0] a = {WIDTH{1'b0}};
    reg [WIDTH-1:0] b = {WIDTH{1'b0}};
    wire [WIDTH-1:0] crc;
    wire [WIDTH-1:0] result;
    wire carry;

    always #5 clk = ~clk;

`ifdef GATE_LEVEL
    crc_alu dut (
`else
    crc_alu #(.WIDTH(WIDTH)) dut (
`endif
        .clk(clk),
        .rst_n(rst_n),
        .crc_init(crc_init),
        .crc_valid(crc_valid),
        .data(data),
        .crc(crc),
        .op(op),
        .a(a),
        .b(b),
        .result(result),
        .carry(carry)
    );

    // REFERENCE MODEL
    reg [WIDTH-1:0] model_crc;
    reg [WIDTH-1:0] model_result;
    reg model_carry;
    reg [WIDTH:0] wide;

    // bit-serial CRC
    function [WIDTH-1:0] serial_crc;
        input [WIDTH-1:0] state;
        input [WIDTH-1:0] word;
        integer bit_index;
        reg feedback;
        begin
            serial_crc = state;
            for (bit_index = WIDTH - 1; bit_index >= 0; bit_index = bit_index - 1) begin
                feedback = serial_crc[WIDTH-1] ^ word[bit_index];
                serial_crc = {serial_crc[WIDTH-2:0], 1'b0} ^ (feedback ? POLY : {WIDTH{1'b0}});
            end
        end
    endfunction

    task reset_model;
        begin
            model_crc = {WIDTH{1'b1}};
            model_result = 0;
            model_carry = 0;
        end
    endtask

    always @(posedge clk) begin
        if (!rst_n)
            reset_model;
        else begin
            if (crc_init)
                model_crc = {WIDTH{1'b1}};
            if (crc_valid)
                model_crc = serial_crc(model_crc, data);

            model_carry = 0;
            case (op)
                0: begin
                    wide = a + b;
                    model_result = wide;
                    model_carry = wide[WIDTH];
                end
                1: begin
                    model_result = a - b;
                    model_carry = a < b;
                end
                2: model_result = a & b;
                3: model_result = a | b;
                4: model_result = a ^ b;
                5: model_result = a << b[2:0];
                6: model_result = a >> b[2:0];
                7: model_result = 2 * (a == b) + (a < b);
            endcase
        end
    end

    // CHECKS
    integer seed;
    integer cycle;
    integer checks = 0;
    integer mismatches = 0;
    integer ops_seen [0:7];
    integer equal_seen = 0;
    integer carries_seen = 0;
    integer i;

    task check_outputs;
        begin
            checks = checks + 3;
            if (crc !== model_crc || result !== model_result || carry !== model_carry) begin
                mismatches = mismatches + 1;
                if (mismatches <= MAX_REPORTS)
                    $display("mismatch cycle %0d: crc %h result %h carry %b, expected %h %h %b", cycle, crc, result,
                             carry, model_crc, model_result, model_carry);
            end
            carries_seen = carries_seen + model_carry;
        end
    endtask

    task drive;
        begin
            crc_init = ($random(seed) & 31) == 0;
            crc_valid = ($random(seed) & 3) != 0;
            data = {$random(seed), $random(seed)};
            op = $random(seed);
            a = {$random(seed), $random(seed)};
            b = {$random(seed), $random(seed)};
            if (($random(seed) & 7) == 0)
                b = a;
            ops_seen[op] = ops_seen[op] + 1;
            equal_seen = equal_seen + (op == 7 && a == b);
        end
    endtask

    // STIMULUS
    initial begin
        seed = SEED;
        cycle = -1;
        for (i = 0; i < 8; i = i + 1)
            ops_seen[i] = 0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        for (i = 0; i < MESSAGE_WORDS; i = i + 1) begin
            crc_init = i == 0;
            crc_valid = 1'b1;
            data = MESSAGE >> (64 - WIDTH * (i + 1));
            @(negedge clk);
            check_outputs;
        end
        checks = checks + 1;
        if (crc !== MESSAGE_CRC) begin
            mismatches = mismatches + 1;
            $display("mismatch: crc of \"12345678\" %h, expected %h", crc, MESSAGE_CRC);
        end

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

        for (i = 0; i < 8; i = i + 1)
            if (ops_seen[i] < CYCLES / 16) begin
                $display("short of coverage: op %0d drawn %0d times", i, ops_seen[i]);
                mismatches = mismatches + 1;
            end
        if (equal_seen == 0 || carries_seen == 0) begin
            $display("short of coverage: %0d equal compares, %0d carries", equal_seen, carries_seen);
            mismatches = mismatches + 1;
        end
        if (mismatches == 0)
            $display("PASS crc_alu %0d %0d", WIDTH, checks);
        else
            $display("FAIL crc_alu %0d %0d", WIDTH, mismatches);
        $finish(0);
    end

endmodule
