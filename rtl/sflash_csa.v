// ------------------------------------------------------------------
// sflash_csa.v    one-bit carry-save compressor
// ------------------------------------------------------------------

module sflash_csa (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire sum,
    output wire carry
);

    assign sum   = a ^ b ^ c;
    assign carry = (a & b) | (a & c) | (b & c);

endmodule
