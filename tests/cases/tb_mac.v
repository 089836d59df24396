`timescale 1ns / 1ps

module tb_mac;

    parameter WIDTH = 8;
    parameter SEED = 1;
    parameter CYCLES = 2000;

    localparam ACC_BITS = 2 * WIDTH + 4;
    localparam RESET_CYCLE = CYCLES / 2;
    localparam MAX_REPORTS = 10;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg valid = 1'b0;
    reg clear = 1'b0;
    reg [WIDTH-1:0] a = {WIDTH{1'b0}};
    reg [WIDTH-1:0] b = {WIDTH{1'b0}};
    wire [ACC_BITS-1:0] acc;
    wire overflow;
    wire valid_out;

    always #5 clk = ~clk;

`ifdef GATE_LEVEL
    mac dut (
`else
    mac #(.WIDTH(WIDTH)) dut (
`endif
        .clk(clk),
        .rst_n(rst_n),
        .valid(valid),
        .clear(clear),
        .a(a),
        .b(b),
        .acc(acc),
        .overflow(overflow),
        .valid_out(valid_out)
    );

    // REFERENCE MODEL
    // total is the exact sum since the last clear; the accumulator holds its low bits
    reg [WIDTH-1:0] model_a;
    reg [WIDTH-1:0] model_b;
    reg model_valid;
    reg model_clear;
    reg [127:0] total;
    reg model_valid_out;

    task reset_model;
        begin
            model_a = 0;
            model_b = 0;
            model_valid = 0;
            model_clear = 0;
            total = 0;
            model_valid_out = 0;
        end
    endtask

    always @(posedge clk) begin
        if (!rst_n)
            reset_model;
        else begin
            if (model_clear)
                total = 0;
            if (model_valid)
                total = total + model_a * model_b;
            model_valid_out = model_valid;
            model_a = a;
            model_b = b;
            model_valid = valid;
            model_clear = clear;
        end
    end

    // CHECKS
    integer seed;
    integer cycle;
    integer checks = 0;
    integer mismatches = 0;
    integer overflows_seen = 0;
    integer overflow_clears_seen = 0;
    integer products = 0;
    reg expected_overflow;
    reg last_overflow = 1'b0;

    task check_outputs;
        begin
            expected_overflow = (total >> ACC_BITS) != 0;
            checks = checks + 3;
            if (acc !== total[ACC_BITS-1:0] || overflow !== expected_overflow || valid_out !== model_valid_out) begin
                mismatches = mismatches + 1;
                if (mismatches <= MAX_REPORTS)
                    $display("mismatch cycle %0d: acc %h overflow %b valid_out %b, expected %h %b %b", cycle, acc,
                             overflow, valid_out, total[ACC_BITS-1:0], expected_overflow, model_valid_out);
            end
            if (expected_overflow && !last_overflow)
                overflows_seen = overflows_seen + 1;
            if (!expected_overflow && last_overflow)
                overflow_clears_seen = overflow_clears_seen + 1;
            last_overflow = expected_overflow;
            products = products + model_valid_out;
        end
    endtask

    function [WIDTH-1:0] operand;
        input integer draw;
        begin
            operand = (draw[2:0] == 3'd0) ? {WIDTH{1'b1}} : {$random(seed), $random(seed)};
        end
    endfunction

    task drive;
        begin
            valid = ($random(seed) & 3) != 0;
            clear = ($random(seed) & 63) == 0;
            a = operand($random(seed));
            b = operand($random(seed));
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

        if (overflows_seen == 0 || overflow_clears_seen == 0 || products < CYCLES / 2) begin
            $display("short of coverage: %0d overflows, %0d overflow clears, %0d products", overflows_seen,
                     overflow_clears_seen, products);
            mismatches = mismatches + 1;
        end
        if (mismatches == 0)
            $display("PASS mac %0d %0d", WIDTH, checks);
        else
            $display("FAIL mac %0d %0d", WIDTH, mismatches);
        $finish(0);
    end

endmodule
