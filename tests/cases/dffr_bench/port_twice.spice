* DFFR_X1 with D named twice
.subckt DFFR_X1 D CLK RESET_B Q VDD VSS D
.ends
