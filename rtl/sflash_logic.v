// ------------------------------------------------------------------
// sflash_logic.v    ones count and threshold compare
// ------------------------------------------------------------------

module sflash_logic (
    input  wire        clk,
    input  wire [30:0] hit,
    input  wire [4:0]  nth,
    output reg  [4:0]  count,
    output reg         out
);

    // bit 5 of n_H + 32 - nth is set exactly when n_H >= nth
    wire [5:0] offset = 6'd32 - {1'b0, nth};

    // ------------------------------------------------------------------
    // Leaf compressors
    // ------------------------------------------------------------------
    // Both trees start from these, so each of hit[29:0] drives one
    // compressor.

    wire [9:0] leaf_sum, leaf_carry;

    sflash_csa leaf_0  (.a(hit[0]), .b(hit[1]), .c(hit[2]), .sum(leaf_sum[0]), .carry(leaf_carry[0]));
    sflash_csa leaf_1  (.a(hit[3]), .b(hit[4]), .c(hit[5]), .sum(leaf_sum[1]), .carry(leaf_carry[1]));
    sflash_csa leaf_2  (.a(hit[6]), .b(hit[7]), .c(hit[8]), .sum(leaf_sum[2]), .carry(leaf_carry[2]));
    sflash_csa leaf_3  (.a(hit[9]), .b(hit[10]), .c(hit[11]), .sum(leaf_sum[3]), .carry(leaf_carry[3]));
    sflash_csa leaf_4  (.a(hit[12]), .b(hit[13]), .c(hit[14]), .sum(leaf_sum[4]), .carry(leaf_carry[4]));
    sflash_csa leaf_5  (.a(hit[15]), .b(hit[16]), .c(hit[17]), .sum(leaf_sum[5]), .carry(leaf_carry[5]));
    sflash_csa leaf_6  (.a(hit[18]), .b(hit[19]), .c(hit[20]), .sum(leaf_sum[6]), .carry(leaf_carry[6]));
    sflash_csa leaf_7  (.a(hit[21]), .b(hit[22]), .c(hit[23]), .sum(leaf_sum[7]), .carry(leaf_carry[7]));
    sflash_csa leaf_8  (.a(hit[24]), .b(hit[25]), .c(hit[26]), .sum(leaf_sum[8]), .carry(leaf_carry[8]));
    sflash_csa leaf_9  (.a(hit[27]), .b(hit[28]), .c(hit[29]), .sum(leaf_sum[9]), .carry(leaf_carry[9]));

    // ------------------------------------------------------------------
    // Compare tree
    // ------------------------------------------------------------------
    // Each column is reduced three bits at a time, earliest first, and
    // the latest of the three goes on b, which the mapped compressor
    // passes to sum through one gate where a and c pass through two.

    wire [15:0] compare_sum, compare_carry;

    // weight 1
    sflash_csa compare_0  (.a(offset[0]), .b(leaf_sum[0]), .c(hit[30]), .sum(compare_sum[0]), .carry(compare_carry[0]));
    sflash_csa compare_1  (.a(leaf_sum[1]), .b(leaf_sum[3]), .c(leaf_sum[2]), .sum(compare_sum[1]), .carry(compare_carry[1]));
    sflash_csa compare_2  (.a(leaf_sum[4]), .b(leaf_sum[6]), .c(leaf_sum[5]), .sum(compare_sum[2]), .carry(compare_carry[2]));
    sflash_csa compare_3  (.a(leaf_sum[7]), .b(leaf_sum[9]), .c(leaf_sum[8]), .sum(compare_sum[3]), .carry(compare_carry[3]));
    sflash_csa compare_4  (.a(compare_sum[0]), .b(compare_sum[2]), .c(compare_sum[1]), .sum(compare_sum[4]), .carry(compare_carry[4]));

    // weight 2
    sflash_csa compare_5  (.a(offset[1]), .b(leaf_carry[1]), .c(leaf_carry[0]), .sum(compare_sum[5]), .carry(compare_carry[5]));
    sflash_csa compare_6  (.a(leaf_carry[2]), .b(leaf_carry[4]), .c(leaf_carry[3]), .sum(compare_sum[6]), .carry(compare_carry[6]));
    sflash_csa compare_7  (.a(leaf_carry[5]), .b(leaf_carry[7]), .c(leaf_carry[6]), .sum(compare_sum[7]), .carry(compare_carry[7]));
    sflash_csa compare_8  (.a(leaf_carry[8]), .b(compare_carry[0]), .c(leaf_carry[9]), .sum(compare_sum[8]), .carry(compare_carry[8]));
    sflash_csa compare_9  (.a(compare_carry[1]), .b(compare_carry[3]), .c(compare_carry[2]), .sum(compare_sum[9]), .carry(compare_carry[9]));
    sflash_csa compare_10 (.a(compare_sum[5]), .b(compare_sum[7]), .c(compare_sum[6]), .sum(compare_sum[10]), .carry(compare_carry[10]));
    sflash_csa compare_11 (.a(compare_sum[8]), .b(compare_sum[9]), .c(compare_carry[4]), .sum(compare_sum[11]), .carry(compare_carry[11]));

    // weight 4
    sflash_csa compare_12 (.a(offset[2]), .b(compare_carry[6]), .c(compare_carry[5]), .sum(compare_sum[12]), .carry(compare_carry[12]));
    sflash_csa compare_13 (.a(compare_carry[7]), .b(compare_carry[9]), .c(compare_carry[8]), .sum(compare_sum[13]), .carry(compare_carry[13]));
    sflash_csa compare_14 (.a(compare_carry[10]), .b(compare_carry[11]), .c(compare_sum[12]), .sum(compare_sum[14]), .carry(compare_carry[14]));

    // weight 8
    sflash_csa compare_15 (.a(offset[3]), .b(compare_carry[13]), .c(compare_carry[12]), .sum(compare_sum[15]), .carry(compare_carry[15]));

    wire [5:0] total = {offset[5], offset[4], compare_carry[14], compare_sum[13], compare_sum[10], compare_sum[3]}
                     + {1'b0, compare_carry[15], compare_sum[15], compare_sum[14], compare_sum[11], compare_sum[4]};

    // ------------------------------------------------------------------
    // Count tree
    // ------------------------------------------------------------------

    wire [15:0] count_sum, count_carry;

    // weight 1
    sflash_csa count_0  (.a(hit[30]), .b(leaf_sum[1]), .c(leaf_sum[0]), .sum(count_sum[0]), .carry(count_carry[0]));
    sflash_csa count_1  (.a(leaf_sum[2]), .b(leaf_sum[4]), .c(leaf_sum[3]), .sum(count_sum[1]), .carry(count_carry[1]));
    sflash_csa count_2  (.a(leaf_sum[5]), .b(leaf_sum[7]), .c(leaf_sum[6]), .sum(count_sum[2]), .carry(count_carry[2]));
    sflash_csa count_3  (.a(leaf_sum[8]), .b(count_sum[0]), .c(leaf_sum[9]), .sum(count_sum[3]), .carry(count_carry[3]));
    sflash_csa count_4  (.a(count_sum[1]), .b(count_sum[3]), .c(count_sum[2]), .sum(count_sum[4]), .carry(count_carry[4]));

    // weight 2
    sflash_csa count_5  (.a(leaf_carry[0]), .b(leaf_carry[2]), .c(leaf_carry[1]), .sum(count_sum[5]), .carry(count_carry[5]));
    sflash_csa count_6  (.a(leaf_carry[3]), .b(leaf_carry[5]), .c(leaf_carry[4]), .sum(count_sum[6]), .carry(count_carry[6]));
    sflash_csa count_7  (.a(leaf_carry[6]), .b(leaf_carry[8]), .c(leaf_carry[7]), .sum(count_sum[7]), .carry(count_carry[7]));
    sflash_csa count_8  (.a(leaf_carry[9]), .b(count_carry[1]), .c(count_carry[0]), .sum(count_sum[8]), .carry(count_carry[8]));
    sflash_csa count_9  (.a(count_carry[2]), .b(count_sum[6]), .c(count_sum[5]), .sum(count_sum[9]), .carry(count_carry[9]));
    sflash_csa count_10 (.a(count_sum[7]), .b(count_sum[8]), .c(count_carry[3]), .sum(count_sum[10]), .carry(count_carry[10]));
    sflash_csa count_11 (.a(count_sum[9]), .b(count_sum[10]), .c(count_carry[4]), .sum(count_sum[11]), .carry(count_carry[11]));

    // weight 4
    sflash_csa count_12 (.a(count_carry[5]), .b(count_carry[7]), .c(count_carry[6]), .sum(count_sum[12]), .carry(count_carry[12]));
    sflash_csa count_13 (.a(count_carry[8]), .b(count_sum[12]), .c(count_carry[9]), .sum(count_sum[13]), .carry(count_carry[13]));
    sflash_csa count_14 (.a(count_carry[10]), .b(count_carry[11]), .c(count_sum[13]), .sum(count_sum[14]), .carry(count_carry[14]));

    // weight 8
    sflash_csa count_15 (.a(count_carry[12]), .b(count_carry[14]), .c(count_carry[13]), .sum(count_sum[15]), .carry(count_carry[15]));

    wire [4:0] ones = {count_carry[15], count_sum[15], count_sum[14], count_sum[11], count_sum[4]};

    // ------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------

    always @(posedge clk) begin
        count <= ones;
        out   <= total[5];
    end

endmodule
