// Two flip-flops in a row, one more than the mapping check allows
module two_dfrbp (
    input      CLK,
    input      D,
    input      RESET_B,
    output reg Q
);

  reg first;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) begin
      first <= 0;
      Q <= 0;
    end else begin
      first <= D;
      Q <= first;
    end

endmodule
