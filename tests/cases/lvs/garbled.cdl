.SUBCKT INV_X1 A Y VDD VSS
MN0_1 Y A VSS VSS sg13_lv_nmos w=0.37u l=0.13u
MN0_2 VSS A
