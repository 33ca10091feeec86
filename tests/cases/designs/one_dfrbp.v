// One flip-flop with an active-low asynchronous reset, for the mapping check
module one_dfrbp (
    input      CLK,
    input      D,
    input      RESET_B,
    output reg Q
);

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 0;
    else Q <= D;

endmodule
