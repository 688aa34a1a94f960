* DFFR_X1 without RESET_B
.subckt DFFR_X1 D CLK Q VDD VSS
.ends
