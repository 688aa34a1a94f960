// DFFR_X1 whose timing checks carry no notifier, as views/verilog.py wrote it from lib/ at commit 2c90ef9
`timescale 1ns / 1ps
`celldefine
module DFFR_X1 (D, CLK, RESET_B, Q);
  input D;
  input CLK;
  input RESET_B;
  output Q;

  reg IQ;

  assign Q = IQ;

  always @(posedge CLK or negedge RESET_B)
    if (~RESET_B)
      IQ <= 1'b0;
    else
      IQ <= D;

  // delays at 0.05 ns input slew and 0.005 pF load, limits at 0.05 ns slews, from baud_slice_typ_1p20V_27C.lib
  specify
    (posedge CLK => (Q +: D)) = (0.1140, 0.1147);
    (negedge RESET_B => (Q +: 1'b0)) = 0.1494;
    $setuphold(posedge CLK, posedge D, 0.0893, -0.0411);
    $setuphold(posedge CLK, negedge D, 0.0635, -0.0095);
    $recrem(posedge RESET_B, posedge CLK, 0.0605, -0.0186);
    $width(posedge CLK, 0.1136);
    $width(negedge CLK, 0.1010);
    $width(negedge RESET_B, 0.1408);
  endspecify
endmodule
`endcelldefine
