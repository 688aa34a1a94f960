* DFFR_X1 with its ports continued on a second line
.subckt DFFR_X1 D CLK
+ RESET_B Q VDD VSS
.ends
