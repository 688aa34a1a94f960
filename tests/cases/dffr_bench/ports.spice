* DFFR_X1 with its ports and no devices
.subckt DFFR_X1 D CLK RESET_B Q VDD VSS
.ends
