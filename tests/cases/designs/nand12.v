// Twelve NAND2 stages switched on B, each also driving the A pins of two NAND2
module nand12 (
    input         a,
    input         hi,
    input         lo,
    output        y,
    output        tail,
    output [21:0] fan
);

  wire [10:0] n;

  sg13g2_nand2_1 s0 (.A(hi), .B(a), .Y(n[0]));
  sg13g2_nand2_1 s0_load0 (.A(n[0]), .B(hi), .Y(fan[0]));
  sg13g2_nand2_1 s0_load1 (.A(n[0]), .B(hi), .Y(fan[1]));

  sg13g2_nand2_1 s1 (.A(hi), .B(n[0]), .Y(n[1]));
  sg13g2_nand2_1 s1_load0 (.A(n[1]), .B(hi), .Y(fan[2]));
  sg13g2_nand2_1 s1_load1 (.A(n[1]), .B(hi), .Y(fan[3]));

  sg13g2_nand2_1 s2 (.A(hi), .B(n[1]), .Y(n[2]));
  sg13g2_nand2_1 s2_load0 (.A(n[2]), .B(hi), .Y(fan[4]));
  sg13g2_nand2_1 s2_load1 (.A(n[2]), .B(hi), .Y(fan[5]));

  sg13g2_nand2_1 s3 (.A(hi), .B(n[2]), .Y(n[3]));
  sg13g2_nand2_1 s3_load0 (.A(n[3]), .B(hi), .Y(fan[6]));
  sg13g2_nand2_1 s3_load1 (.A(n[3]), .B(hi), .Y(fan[7]));

  sg13g2_nand2_1 s4 (.A(hi), .B(n[3]), .Y(n[4]));
  sg13g2_nand2_1 s4_load0 (.A(n[4]), .B(hi), .Y(fan[8]));
  sg13g2_nand2_1 s4_load1 (.A(n[4]), .B(hi), .Y(fan[9]));

  sg13g2_nand2_1 s5 (.A(hi), .B(n[4]), .Y(n[5]));
  sg13g2_nand2_1 s5_load0 (.A(n[5]), .B(hi), .Y(fan[10]));
  sg13g2_nand2_1 s5_load1 (.A(n[5]), .B(hi), .Y(fan[11]));

  sg13g2_nand2_1 s6 (.A(hi), .B(n[5]), .Y(n[6]));
  sg13g2_nand2_1 s6_load0 (.A(n[6]), .B(hi), .Y(fan[12]));
  sg13g2_nand2_1 s6_load1 (.A(n[6]), .B(hi), .Y(fan[13]));

  sg13g2_nand2_1 s7 (.A(hi), .B(n[6]), .Y(n[7]));
  sg13g2_nand2_1 s7_load0 (.A(n[7]), .B(hi), .Y(fan[14]));
  sg13g2_nand2_1 s7_load1 (.A(n[7]), .B(hi), .Y(fan[15]));

  sg13g2_nand2_1 s8 (.A(hi), .B(n[7]), .Y(n[8]));
  sg13g2_nand2_1 s8_load0 (.A(n[8]), .B(hi), .Y(fan[16]));
  sg13g2_nand2_1 s8_load1 (.A(n[8]), .B(hi), .Y(fan[17]));

  sg13g2_nand2_1 s9 (.A(hi), .B(n[8]), .Y(n[9]));
  sg13g2_nand2_1 s9_load0 (.A(n[9]), .B(hi), .Y(fan[18]));
  sg13g2_nand2_1 s9_load1 (.A(n[9]), .B(hi), .Y(fan[19]));

  sg13g2_nand2_1 s10 (.A(hi), .B(n[9]), .Y(n[10]));
  sg13g2_nand2_1 s10_load0 (.A(n[10]), .B(hi), .Y(fan[20]));
  sg13g2_nand2_1 s10_load1 (.A(n[10]), .B(hi), .Y(fan[21]));

  sg13g2_nand2_1 s11 (.A(hi), .B(n[10]), .Y(y));

  // The last stage drives a NAND2 that A low holds high
  sg13g2_nand2_1 s12 (.A(lo), .B(y), .Y(tail));

endmodule
