// ------------------------------------------------------------------
// sflash_logic_tb.sv    ones count and threshold compare testbench
// ------------------------------------------------------------------

`timescale 1ns/1ps

module sflash_logic_tb;

    localparam RANDOM_VECTORS = 4000;
    localparam CYCLE_LIMIT    = 32 * 32 + RANDOM_VECTORS + 100;

    real         period_ns;
    logic        clk = 1'b0;
    logic [30:0] hit = '0;
    logic [4:0]  nth = '0;
    wire  [4:0]  count;
    wire         out;

    sflash_logic dut (
        .clk   (clk),
        .hit   (hit),
        .nth   (nth),
        .count (count),
        .out   (out)
    );

    // ------------------------------------------------------------------
    // Clock and watchdog
    // ------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("period_ns=%f", period_ns))
            period_ns = 10.0;
        forever #(period_ns / 2.0) clk = ~clk;
    end

    integer cycles = 0;

    always @(posedge clk) begin
        cycles = cycles + 1;
        if (cycles > CYCLE_LIMIT) begin
            $display("BENCH FAIL: watchdog after %0d cycles", cycles);
            $finish;
        end
    end

    // ------------------------------------------------------------------
    // Reference and checks
    // ------------------------------------------------------------------

    function automatic [5:0] ones_in(input [30:0] pattern);
        integer bit_index;
        begin
            ones_in = 6'd0;
            for (bit_index = 0; bit_index < 31; bit_index = bit_index + 1)
                ones_in = ones_in + {5'd0, pattern[bit_index]};
        end
    endfunction

    logic        primed = 1'b0;
    logic [4:0]  expect_count;
    logic        expect_out;
    logic [30:0] applied_hit;
    logic [4:0]  applied_nth;
    integer      checks = 0;
    integer      errors = 0;

    task automatic check_previous;
        begin
            if (primed) begin
                checks = checks + 1;
                if (count !== expect_count || out !== expect_out) begin
                    errors = errors + 1;
                    if (errors <= 10)
                        $display("mismatch: hit %b nth %0d: count %0d out %b, expected %0d %b",
                                 applied_hit, applied_nth, count, out, expect_count, expect_out);
                end
            end
        end
    endtask

    // inputs change on the falling edge and are checked one cycle later
    task automatic apply(input [30:0] pattern, input [4:0] threshold);
        logic [5:0] ones;
        begin
            @(negedge clk);
            check_previous;
            hit = pattern;
            nth = threshold;
            ones = ones_in(pattern);
            applied_hit = pattern;
            applied_nth = threshold;
            expect_count = ones[4:0];
            expect_out = (ones >= {1'b0, threshold});
            primed = 1'b1;
        end
    endtask

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------

    // xorshift32, so that every simulator draws the same patterns
    logic [31:0] state;

    function automatic [31:0] next_state(input [31:0] value);
        logic [31:0] mixed;
        begin
            mixed = value ^ (value << 13);
            mixed = mixed ^ (mixed >> 17);
            next_state = mixed ^ (mixed << 5);
        end
    endfunction

    task automatic draw(output [31:0] value);
        begin
            state = next_state(state);
            value = state;
        end
    endtask

    // ones placed from a start bit with a step, both varied with the case
    function automatic [30:0] spread(input integer ones, input integer start, input integer step);
        integer placed;
        integer position;
        begin
            spread = '0;
            position = start;
            for (placed = 0; placed < ones; placed = placed + 1) begin
                spread[position] = 1'b1;
                position = (position + step) % 31;
            end
        end
    endfunction

    integer      seed;
    integer      threshold;
    integer      ones;
    integer      vector;
    logic [31:0] first, second, third;
    logic [30:0] pattern;
    logic [5:0]  pattern_ones;
    integer      choice;

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        state = 32'h9e3779b9 ^ seed;

        // every threshold against every count
        for (threshold = 0; threshold < 32; threshold = threshold + 1)
            for (ones = 0; ones < 32; ones = ones + 1)
                apply(spread(ones, (7 * threshold + 11 * ones) % 31, 1 + (5 * threshold + 3 * ones) % 30),
                      threshold[4:0]);

        // random patterns of several densities, half of them near the threshold
        for (vector = 0; vector < RANDOM_VECTORS; vector = vector + 1) begin
            draw(first);
            draw(second);
            draw(third);
            case (third[2:0])
                3'd0:    pattern = first[30:0] & second[30:0];
                3'd1:    pattern = first[30:0] | second[30:0];
                3'd2:    pattern = first[30:0] & second[30:0] & third[31:1];
                3'd3:    pattern = first[30:0] | second[30:0] | third[31:1];
                default: pattern = first[30:0];
            endcase
            pattern_ones = ones_in(pattern);
            choice = {30'd0, third[4:3]};
            if (choice == 0)
                threshold = {27'd0, second[31:27]};
            else
                threshold = {26'd0, pattern_ones} + choice - 2;
            if (threshold < 0)
                threshold = 0;
            if (threshold > 31)
                threshold = 31;
            apply(pattern, threshold[4:0]);
        end

        @(negedge clk);
        check_previous;

        $display("%0d checks, %0d failed", checks, errors);
        if (errors == 0 && checks == 32 * 32 + RANDOM_VECTORS)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL");
        $finish;
    end

endmodule
