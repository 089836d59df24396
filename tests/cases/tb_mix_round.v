`timescale 1ns / 1ps

module tb_mix_round;

    parameter WIDTH = 128;
    parameter SEED = 1;
    parameter CYCLES = 2000;

    localparam ROUNDS = 10;
    localparam NIBBLES = WIDTH / 4;
    localparam NEAR = 3;
    localparam FAR = WIDTH / 2 + 1;
    localparam RESET_CYCLE = CYCLES / 2;
    localparam MAX_REPORTS = 10;

    // S-box outputs for inputs 0 to F, first entry in the top nibble
    localparam [63:0] SBOX_OUTPUTS = 64'h35F0A6E4DB789C21;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg load = 1'b0;
    reg [WIDTH-1:0] data = {WIDTH{1'b0}};
    wire [WIDTH-1:0] state;
    wire [3:0] round_count;
    wire valid;

    always #5 clk = ~clk;

`ifdef GATE_LEVEL
    mix_round dut (
`else
    mix_round #(.WIDTH(WIDTH)) dut (
`endif
        .clk(clk),
        .rst_n(rst_n),
        .load(load),
        .data(data),
        .state(state),
        .round_count(round_count),
        .valid(valid)
    );

    // REFERENCE MODEL
    reg [3:0] sbox_table [0:15];
    reg [WIDTH-1:0] model_state;
    reg [WIDTH-1:0] substituted;
    integer model_rounds;
    reg [3:0] nibble;
    integer bit_index;
    integer position;

    // coverage, kept by the model
    reg [15:0] nibbles_seen [0:NIBBLES-1];
    integer loads = 0;
    integer runs_completed = 0;
    integer runs_cut_short = 0;
    integer holds = 0;

    task reset_model;
        begin
            model_state = 0;
            model_rounds = 0;
        end
    endtask

    // the mixing layer bit by bit: bit i of a word rotated left by r is bit i - r
    task advance_model;
        begin
            for (position = 0; position < NIBBLES; position = position + 1) begin
                nibble = model_state[4*position +: 4] ^ data[4*position +: 4];
                nibbles_seen[position][nibble] = 1'b1;
                substituted[4*position +: 4] = sbox_table[nibble];
            end
            for (bit_index = 0; bit_index < WIDTH; bit_index = bit_index + 1)
                model_state[bit_index] = substituted[bit_index] ^ substituted[(bit_index + WIDTH - NEAR) % WIDTH]
                                         ^ substituted[(bit_index + WIDTH - FAR) % WIDTH];
            model_rounds = model_rounds + 1;
            runs_completed = runs_completed + (model_rounds == ROUNDS);
        end
    endtask

    always @(posedge clk) begin
        if (!rst_n)
            reset_model;
        else if (load) begin
            loads = loads + 1;
            runs_cut_short = runs_cut_short + (model_rounds > 0 && model_rounds < ROUNDS);
            model_state = data;
            model_rounds = 0;
        end else if (model_rounds < ROUNDS)
            advance_model;
        else
            holds = holds + 1;
    end

    // CHECKS
    integer seed;
    integer cycle;
    integer checks = 0;
    integer mismatches = 0;
    integer values_missing = 0;
    reg expected_valid;
    integer i;

    task check_outputs;
        begin
            expected_valid = model_rounds == ROUNDS;
            checks = checks + 3;
            if (state !== model_state || round_count !== model_rounds || valid !== expected_valid) begin
                mismatches = mismatches + 1;
                if (mismatches <= MAX_REPORTS)
                    $display("mismatch cycle %0d: state %h round_count %0d valid %b, expected %h %0d %b", cycle, state,
                             round_count, valid, model_state, model_rounds, expected_valid);
            end
        end
    endtask

    task draw_word;
        output [WIDTH-1:0] word;
        integer chunk;
        begin
            for (chunk = 0; chunk < WIDTH; chunk = chunk + 32)
                word = {word, $random(seed)};
        end
    endtask

    task drive;
        begin
            load = ($random(seed) & 15) == 0;
            draw_word(data);
        end
    endtask

    // STIMULUS
    initial begin
        seed = SEED;
        cycle = -1;
        for (i = 0; i < 16; i = i + 1)
            sbox_table[i] = SBOX_OUTPUTS[63 - 4*i -: 4];
        for (i = 0; i < NIBBLES; i = i + 1)
            nibbles_seen[i] = 16'd0;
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

        for (i = 0; i < NIBBLES; i = i + 1)
            values_missing = values_missing + (nibbles_seen[i] != 16'hffff);
        if (values_missing > 0) begin
            $display("short of coverage: %0d of %0d S-boxes did not see all 16 inputs", values_missing, NIBBLES);
            mismatches = mismatches + 1;
        end
        if (loads < CYCLES / 32 || runs_completed < CYCLES / 64 || runs_cut_short < CYCLES / 64 || holds == 0) begin
            $display("short of coverage: %0d loads, %0d runs completed, %0d cut short, %0d cycles held", loads,
                     runs_completed, runs_cut_short, holds);
            mismatches = mismatches + 1;
        end
        if (mismatches == 0)
            $display("PASS mix_round %0d %0d", WIDTH, checks);
        else
            $display("FAIL mix_round %0d %0d", WIDTH, mismatches);
        $finish(0);
    end

endmodule
