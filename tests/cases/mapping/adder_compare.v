// A 4-bit adder whose sum is checked against a second word and can be swapped
// for it on the way out. We compare the sum with c bit by bit through XNOR, so
// equal is high when every bit matches. When sel is high the output carries c,
// otherwise it carries the sum.
module adder_compare (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire [3:0] c,
    input  wire       sel,
    output wire [3:0] sum,
    output wire       carry,
    output wire       equal,
    output wire [3:0] out
);

    assign {carry, sum} = a + b;

    wire [3:0] match = sum ~^ c;
    assign equal = &match;

    assign out = sel ? c : sum;

endmodule
