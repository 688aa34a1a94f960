.SUBCKT DFFR_K D CLK RESET_B Q VDD VSS
MN0 cn CLK VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP0 cn CLK VDD VDD sg13_lv_pmos w=0.58u l=0.13u
MN1 D cn m VSS sg13_lv_nmos w=0.30u l=0.13u
MP1 D CLK m VDD sg13_lv_pmos w=0.74u l=0.13u
MN2 mb m x1 VSS sg13_lv_nmos w=0.58u l=0.13u
MN3 x1 RESET_B VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MN4 mb m x2 VSS sg13_lv_nmos w=0.58u l=0.13u
MN5 x2 RESET_B VSS VSS sg13_lv_nmos w=0.54u l=0.13u
MP2 mb m VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 mb RESET_B VDD VDD sg13_lv_pmos w=0.58u l=0.13u
MP4 x3 mb VDD VDD sg13_lv_pmos w=0.58u l=0.13u
MP5 m cn x3 VDD sg13_lv_pmos w=0.58u l=0.13u
MN6 m CLK x4 VSS sg13_lv_nmos w=0.42u l=0.13u
MN7 x4 mb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN14 cn2 CLK VSS VSS sg13_lv_nmos w=0.72u l=0.13u
MP12 cn2 CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MN8 mb CLK s VSS sg13_lv_nmos w=0.96u l=0.13u
MP6 mb cn2 s VDD sg13_lv_pmos w=0.82u l=0.13u
MN10 s RESET_B x6 VSS sg13_lv_nmos w=0.30u l=0.13u
MN11 x6 sf VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP9 s RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP8 s sf VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN9 sf s VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP7 sf s VDD VDD sg13_lv_pmos w=0.36u l=0.13u
MN13 Q s VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP11 Q s VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
