// One XOR2 between ports, for the arc that case analysis leaves on
module one_xor2 (
    input  a,
    input  b,
    output x
);

  sg13g2_xor2_1 gate (.A(a), .B(b), .X(x));

endmodule
