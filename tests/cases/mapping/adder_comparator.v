// Adder and comparator for the mapping step

// Add two 4-bit words with a carry in
module adder4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       carry_in,
    output wire [3:0] sum,
    output wire       carry_out
);
    assign {carry_out, sum} = a + b + carry_in;
endmodule

// Compare two unsigned 4-bit words
module comparator4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire       less,
    output wire       equal,
    output wire       greater
);
    assign less    = a < b;
    assign equal   = a == b;
    assign greater = a > b;
endmodule

// Both blocks on the same operands
module adder_comparator (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       carry_in,
    output wire [3:0] sum,
    output wire       carry_out,
    output wire       less,
    output wire       equal,
    output wire       greater
);
    adder4 adder (.a(a), .b(b), .carry_in(carry_in), .sum(sum), .carry_out(carry_out));
    comparator4 comparator (.a(a), .b(b), .less(less), .equal(equal), .greater(greater));
endmodule
