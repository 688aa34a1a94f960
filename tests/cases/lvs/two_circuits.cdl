.SUBCKT XOR2_X1 A B Y VDD VSS
MN0_1 VSS B n1 VSS sg13_lv_nmos w=0.275u l=0.13u
MN0_2 n1 B VSS VSS sg13_lv_nmos w=0.275u l=0.13u
MN1_1 n1 A VSS VSS sg13_lv_nmos w=0.275u l=0.13u
MN1_2 VSS A n1 VSS sg13_lv_nmos w=0.275u l=0.13u
MP0_1 n1 B p1 VDD sg13_lv_pmos w=0.5u l=0.13u
MP0_2 p1 B n1 VDD sg13_lv_pmos w=0.5u l=0.13u
MP1_1 p1 A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
MP1_2 VDD A p1 VDD sg13_lv_pmos w=0.5u l=0.13u
MN2_1 VSS n1 Y VSS sg13_lv_nmos w=0.275u l=0.13u
MN2_2 Y n1 VSS VSS sg13_lv_nmos w=0.275u l=0.13u
MN3_1 Y A x VSS sg13_lv_nmos w=0.275u l=0.13u
MN3_2 x A Y VSS sg13_lv_nmos w=0.275u l=0.13u
MN4_1 x B VSS VSS sg13_lv_nmos w=0.275u l=0.13u
MN4_2 VSS B x VSS sg13_lv_nmos w=0.275u l=0.13u
MP2_1 Y n1 p2 VDD sg13_lv_pmos w=0.5u l=0.13u
MP2_2 p2 n1 Y VDD sg13_lv_pmos w=0.5u l=0.13u
MP3_1 p2 A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
MP3_2 VDD A p2 VDD sg13_lv_pmos w=0.5u l=0.13u
MP4_1 VDD B p2 VDD sg13_lv_pmos w=0.5u l=0.13u
MP4_2 p2 B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ENDS
.SUBCKT INV_X1 A Y VDD VSS
MN0_1 Y A VSS VSS sg13_lv_nmos w=0.37u l=0.13u
MN0_2 VSS A Y VSS sg13_lv_nmos w=0.37u l=0.13u
MP0_1 Y A VDD VDD sg13_lv_pmos w=0.56u l=0.13u
MP0_2 VDD A Y VDD sg13_lv_pmos w=0.56u l=0.13u
.ENDS
