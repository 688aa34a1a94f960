.SUBCKT DFFR_B D CLK RESET_B Q VDD VSS
MN0 cn CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 cn CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 cp cn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 cp cn VDD VDD sg13_lv_pmos w=1.04u l=0.13u
MN2 db D x1 VSS sg13_lv_nmos w=0.50u l=0.13u
MN3 x1 RESET_B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP2 db D VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MP3 db RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN4 db cn m VSS sg13_lv_nmos w=0.42u l=0.13u
MP4 db cp m VDD sg13_lv_pmos w=0.42u l=0.13u
MN5 mb m VSS VSS sg13_lv_nmos w=0.86u l=0.13u
MP5 mb m VDD VDD sg13_lv_pmos w=1.04u l=0.13u
MN6 m cp x2 VSS sg13_lv_nmos w=0.36u l=0.13u
MN7 x2 mb x3 VSS sg13_lv_nmos w=0.36u l=0.13u
MN8 x3 RESET_B VSS VSS sg13_lv_nmos w=0.36u l=0.13u
MP6 x4 mb VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP7 m cn x4 VDD sg13_lv_pmos w=0.30u l=0.13u
MP8 m RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN9 mb cp s VSS sg13_lv_nmos w=0.74u l=0.13u
MP9 mb cn s VDD sg13_lv_pmos w=1.00u l=0.13u
MN10 sn s x5 VSS sg13_lv_nmos w=0.30u l=0.13u
MN11 x5 RESET_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP10 sn s VDD VDD sg13_lv_pmos w=0.36u l=0.13u
MP11 sn RESET_B VDD VDD sg13_lv_pmos w=0.36u l=0.13u
MN12 s cn x6 VSS sg13_lv_nmos w=0.42u l=0.13u
MN13 x6 sn VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP12 s cp x7 VDD sg13_lv_pmos w=0.42u l=0.13u
MP13 x7 sn VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN14 q1 s VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP14 q1 s VDD VDD sg13_lv_pmos w=1.04u l=0.13u
MN15 Q q1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP15 Q q1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
