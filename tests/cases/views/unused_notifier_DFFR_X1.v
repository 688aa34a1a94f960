// DFFR_X1 whose timing checks pass a notifier that no process reads
`timescale 1ns / 1ps
`celldefine
module DFFR_X1 (D, CLK, RESET_B, Q);
  input D;
  input CLK;
  input RESET_B;
  output Q;

  reg IQ;
  reg notifier;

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
    $setuphold(posedge CLK, posedge D, 0.0893, -0.0411, notifier);
    $setuphold(posedge CLK, negedge D, 0.0635, -0.0095, notifier);
    $recrem(posedge RESET_B, posedge CLK, 0.0605, -0.0186, notifier);
    $width(posedge CLK, 0.1136, 0, notifier);
    $width(negedge CLK, 0.1010, 0, notifier);
    $width(negedge RESET_B, 0.1408, 0, notifier);
  endspecify
endmodule
`endcelldefine
