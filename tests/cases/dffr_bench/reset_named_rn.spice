* DFFR_X1 with RESET_B named RN
.subckt DFFR_X1 D CLK RN Q VDD VSS
.ends
