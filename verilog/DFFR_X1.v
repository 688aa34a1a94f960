`timescale 1ns / 1ps
`celldefine
module DFFR_X1 (D, CLK, RESET_B, Q);
  input D;
  input CLK;
  input RESET_B;
  output reg Q;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      Q <= 1'b0;
    else
      Q <= D;
endmodule
`endcelldefine
