`timescale 1ns / 1ps

module tb_sort_net;

    parameter WIDTH = 8;
    parameter COUNT = 8;
    parameter SEED = 1;
    parameter CYCLES = 600;

    localparam BITS = COUNT * WIDTH;
    localparam RESET_CYCLE = CYCLES / 2;
    localparam MAX_REPORTS = 10;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg valid = 1'b0;
    reg [BITS-1:0] data = {BITS{1'b0}};
    wire [BITS-1:0] sorted;
    wire valid_out;

    always #5 clk = ~clk;

`ifdef GATE_LEVEL
    sort_net dut (
`else
    sort_net #(.WIDTH(WIDTH), .COUNT(COUNT)) dut (
`endif
        .clk(clk),
        .rst_n(rst_n),
        .valid(valid),
        .data(data),
        .sorted(sorted),
        .valid_out(valid_out)
    );

    // REFERENCE MODEL
    // three register stages, each reset to zero; the model sorts as a vector enters the middle one
    reg [WIDTH-1:0] elements [0:COUNT-1];
    reg [BITS-1:0] model_data;
    reg [BITS-1:0] model_runs;
    reg [BITS-1:0] model_sorted;
    reg model_valid;
    reg model_valid_runs;
    reg model_valid_out;

    task unpack;
        input [BITS-1:0] vector;
        integer i;
        begin
            for (i = 0; i < COUNT; i = i + 1)
                elements[i] = vector[i*WIDTH +: WIDTH];
        end
    endtask

    task insertion_sort;
        input [BITS-1:0] vector;
        output [BITS-1:0] result;
        integer i;
        integer j;
        reg [WIDTH-1:0] key;
        begin
            unpack(vector);
            for (i = 1; i < COUNT; i = i + 1) begin
                key = elements[i];
                j = i;
                while (j > 0 && elements[j-1] > key) begin
                    elements[j] = elements[j-1];
                    j = j - 1;
                end
                elements[j] = key;
            end
            for (i = 0; i < COUNT; i = i + 1)
                result[i*WIDTH +: WIDTH] = elements[i];
        end
    endtask

    task reset_model;
        begin
            model_data = 0;
            model_runs = 0;
            model_sorted = 0;
            model_valid = 0;
            model_valid_runs = 0;
            model_valid_out = 0;
        end
    endtask

    // COVERAGE
    integer ties_seen = 0;
    integer ascending_seen = 0;
    integer descending_seen = 0;
    integer valid_seen = 0;
    integer idle_seen = 0;

    // all equal counts as a tie, but not as ascending or descending
    task classify;
        input [BITS-1:0] vector;
        integer i;
        integer j;
        reg tie;
        reg ascending;
        reg descending;
        begin
            unpack(vector);
            tie = 0;
            ascending = 1;
            descending = 1;
            for (i = 1; i < COUNT; i = i + 1) begin
                if (elements[i] < elements[i-1])
                    ascending = 0;
                if (elements[i] > elements[i-1])
                    descending = 0;
                for (j = 0; j < i; j = j + 1)
                    if (elements[i] == elements[j])
                        tie = 1;
            end
            ties_seen = ties_seen + tie;
            ascending_seen = ascending_seen + (ascending && !descending);
            descending_seen = descending_seen + (descending && !ascending);
        end
    endtask

    always @(posedge clk) begin
        if (!rst_n)
            reset_model;
        else begin
            model_sorted = model_runs;
            model_valid_out = model_valid_runs;
            insertion_sort(model_data, model_runs);
            model_valid_runs = model_valid;
            model_data = data;
            model_valid = valid;
            classify(data);
        end
    end

    // CHECKS
    integer seed;
    integer cycle;
    integer checks = 0;
    integer mismatches = 0;

    task check_outputs;
        begin
            checks = checks + 2;
            if (sorted !== model_sorted || valid_out !== model_valid_out) begin
                mismatches = mismatches + 1;
                if (mismatches <= MAX_REPORTS)
                    $display("mismatch cycle %0d: sorted %h valid_out %b, expected %h %b", cycle, sorted, valid_out,
                             model_sorted, model_valid_out);
            end
            valid_seen = valid_seen + (model_valid_out === 1'b1);
            idle_seen = idle_seen + (model_valid_out === 1'b0);
        end
    endtask

    // STIMULUS
    reg [WIDTH-1:0] pool [0:2];
    reg [WIDTH-1:0] element;
    reg [BITS-1:0] ordered;

    // random, the odd zero and all ones, ties from three values, and ascending and descending
    // vectors, with and without ties
    task drive;
        integer mode;
        integer i;
        begin
            valid = ($random(seed) & 3) != 0;
            mode = $random(seed) & 7;
            for (i = 0; i < 3; i = i + 1)
                pool[i] = {$random(seed), $random(seed)};
            for (i = 0; i < COUNT; i = i + 1) begin
                element = {$random(seed), $random(seed)};
                if (mode == 2 && element[1:0] == 2'd0)
                    element = {WIDTH{1'b0}};
                else if (mode == 2 && element[1:0] == 2'd1)
                    element = {WIDTH{1'b1}};
                else if (mode == 3 || mode == 6 || mode == 7)
                    element = pool[($random(seed) & 255) % 3];
                data[i*WIDTH +: WIDTH] = element;
            end
            if (mode >= 4) begin
                insertion_sort(data, ordered);
                for (i = 0; i < COUNT; i = i + 1)
                    data[i*WIDTH +: WIDTH] = (mode == 5 || mode == 7) ? ordered[(COUNT-1-i)*WIDTH +: WIDTH] :
                                                                        ordered[i*WIDTH +: WIDTH];
            end
        end
    endtask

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

        if (ties_seen < CYCLES / 8 || ascending_seen < CYCLES / 8 || descending_seen < CYCLES / 8 ||
            valid_seen < CYCLES / 2 || idle_seen < CYCLES / 8) begin
            $display("short of coverage: %0d inputs with ties, %0d ascending, %0d descending, %0d valid, %0d idle",
                     ties_seen, ascending_seen, descending_seen, valid_seen, idle_seen);
            mismatches = mismatches + 1;
        end
        if (mismatches == 0)
            $display("PASS sort_net %0d %0d", WIDTH, checks);
        else
            $display("FAIL sort_net %0d %0d", WIDTH, mismatches);
        $finish(0);
    end

endmodule
