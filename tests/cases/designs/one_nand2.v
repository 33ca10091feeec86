// One NAND2 between ports, for the SDF lookup
module one_nand2 (
    input  a,
    input  b,
    output y
);

  sg13g2_nand2_1 gate (.A(a), .B(b), .Y(y));

endmodule
