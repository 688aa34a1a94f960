* INV_X1 alone
.subckt INV_X1 A Y VDD VSS
.ends
