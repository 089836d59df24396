`timescale 1ns / 1ps

module tb_pathcheck;

    parameter WIDTH = 32;
    parameter SEED = 1;
    parameter CYCLES = 2000;

    localparam RESET_CYCLE = CYCLES / 2;
    localparam MAX_REPORTS = 10;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg [WIDTH-1:0] din = {WIDTH{1'b0}};
    reg [2:0] ctl = 3'd0;
    wire [WIDTH-1:0] dout;
    wire flag;

    always #5 clk = ~clk;

`ifdef GATE_LEVEL
    pathcheck dut (
`else
    pathcheck #(.WIDTH(WIDTH)) dut (
`endif
        .clk(clk),
        .rst_n(rst_n),
        .din(din),
        .ctl(ctl),
        .dout(dout),
        .flag(flag)
    );

    // REFERENCE MODEL
    // word[k] is the word after stage k; ctl_history[k] is ctl as sampled k clocks ago
    reg [WIDTH-1:0] word [0:3];
    reg [2:0] ctl_history [1:2];
    reg [WIDTH-1:0] model_dout;
    reg model_flag;

    // bit i of the result is bit (i + amount) of the word
    function [WIDTH-1:0] rotate_down;
        input [WIDTH-1:0] value;
        input integer amount;
        integer shift;
        begin
            shift = amount % WIDTH;
            rotate_down = (value >> shift) | (value << (WIDTH - shift));
        end
    endfunction

    // stage functions
    function [WIDTH-1:0] rotate_stage;
        input [WIDTH-1:0] value;
        input rotate;
        begin
            rotate_stage = rotate ? rotate_down(value, WIDTH - 1) : value;
        end
    endfunction

    function [WIDTH-1:0] aoi_stage;
        input [WIDTH-1:0] value;
        begin
            aoi_stage = ~((value & rotate_down(value, 1)) | rotate_down(value, 5));
        end
    endfunction

    function [WIDTH-1:0] nand_stage;
        input [WIDTH-1:0] value;
        input enable;
        reg [WIDTH-1:0] select;
        reg [WIDTH-1:0] nand3;
        reg [WIDTH-1:0] nand2;
        begin
            select = rotate_down(value, 2);
            nand3 = ~(value & rotate_down(value, 3) & rotate_down(value, 7));
            nand2 = ~(rotate_down(value, 11) & {WIDTH{enable}});
            nand_stage = (select & nand3) | (~select & nand2);
        end
    endfunction

    // each ripple bit picks its nand3 or and-or-invert form by a data bit, and the ripple
    // bits 1 to WIDTH/8 are repeated across the word
    function [WIDTH-1:0] ripple_mask;
        input [WIDTH-1:0] value;
        reg [WIDTH/8:0] ripple;
        integer step;
        begin
            ripple[0] = value[0];
            for (step = 0; step < WIDTH / 8; step = step + 1)
                ripple[step + 1] = value[(4 * step + 5) % WIDTH]
                    ? ~(ripple[step] & value[4 * step + 1] & value[4 * step + 2])
                    : ~((ripple[step] & value[4 * step + 3]) | value[(4 * step + 6) % WIDTH]);
            ripple_mask = {8{ripple[WIDTH/8:1]}};
        end
    endfunction

    task reset_model;
        integer k;
        begin
            for (k = 0; k < 4; k = k + 1)
                word[k] = 0;
            for (k = 1; k < 3; k = k + 1)
                ctl_history[k] = 0;
            model_dout = 0;
            model_flag = 0;
        end
    endtask

    // Only stage 1 uses the ctl sampled with its word. The stage 3 enable and the output
    // inversion read ctl from one and two clocks after the word, as the design does.
    always @(posedge clk) begin
        if (!rst_n)
            reset_model;
        else begin
            model_dout = word[3] ^ {WIDTH{ctl_history[2][2]}};
            model_flag = ^word[3];
            word[3] = nand_stage(word[2], ctl_history[2][1]) ^ ripple_mask(word[2]);
            word[2] = aoi_stage(word[1]);
            word[1] = rotate_stage(word[0], ctl_history[1][0]);
            word[0] = din;
            ctl_history[2] = ctl_history[1];
            ctl_history[1] = ctl;
        end
    end

    // CHECKS
    integer seed;
    integer cycle;
    integer checks = 0;
    integer mismatches = 0;
    integer flags_seen = 0;
    integer inversions_seen = 0;

    task check_outputs;
        begin
            checks = checks + 2;
            if (dout !== model_dout || flag !== model_flag) begin
                mismatches = mismatches + 1;
                if (mismatches <= MAX_REPORTS)
                    $display("mismatch cycle %0d: dout %h flag %b, expected %h %b", cycle, dout, flag, model_dout,
                             model_flag);
            end
            flags_seen = flags_seen + model_flag;
            inversions_seen = inversions_seen + ctl_history[2][2];
        end
    endtask

    // All ones now and then holds every nand input high at once.
    task drive;
        begin
            din = {$random(seed), $random(seed)};
            if (($random(seed) & 7) == 0)
                din = {WIDTH{1'b1}};
            ctl = $random(seed);
        end
    endtask

    // STIMULUS
    initial begin
        seed = SEED;
        cycle = -1;
        repeat (3) @(negedge clk);
        check_outputs;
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

        if (flags_seen < CYCLES / 8 || inversions_seen < CYCLES / 8) begin
            $display("short of coverage: %0d flags, %0d inverted words", flags_seen, inversions_seen);
            mismatches = mismatches + 1;
        end
        if (mismatches == 0)
            $display("PASS pathcheck %0d %0d", WIDTH, checks);
        else
            $display("FAIL pathcheck %0d %0d", WIDTH, mismatches);
        $finish(0);
    end

endmodule
