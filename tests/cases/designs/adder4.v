// Four-bit ripple-carry adder with a carry in, the parity of its eight operand
// bits and a 2:1 select between the sum and operand b.
module adder4 (
    input  [3:0] a,
    input  [3:0] b,
    input        cin,
    input        sel,
    output [3:0] y,
    output       cout,
    output       parity
);

  wire [4:0] carry;
  wire [3:0] sum;

  assign carry[0] = cin;

  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : bit_slice
      assign sum[i]       = a[i] ^ b[i] ^ carry[i];
      assign carry[i + 1] = (a[i] & b[i]) | ((a[i] ^ b[i]) & carry[i]);
    end
  endgenerate

  assign cout   = carry[4];
  assign parity = ^{a, b};
  assign y      = sel ? b : sum;

endmodule
