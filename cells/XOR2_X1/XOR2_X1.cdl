.SUBCKT XOR2_X1 A B Y VDD VSS
MN0 VSS B n1 VSS sg13_lv_nmos w=0.55u l=0.13u
MN1 n1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP0 n1 B p1 VDD sg13_lv_pmos w=1.0u l=0.13u
MP1 p1 A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MN2 VSS n1 Y VSS sg13_lv_nmos w=0.55u l=0.13u
MN3 Y A x VSS sg13_lv_nmos w=0.55u l=0.13u
MN4 x B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP2 Y n1 p2 VDD sg13_lv_pmos w=1.0u l=0.13u
MP3 p2 A VDD VDD sg13_lv_pmos w=1.0u l=0.13u
MP4 VDD B p2 VDD sg13_lv_pmos w=1.0u l=0.13u
.ENDS
