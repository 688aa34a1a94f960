.SUBCKT DFFR_C D CLK RESET_B Q VDD VSS
MN0 cn CLK VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP0 cn CLK VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MP1 x1 D VDD VDD sg13_lv_pmos w=0.86u l=0.13u
MP2 m CLK x1 VDD sg13_lv_pmos w=0.86u l=0.13u
MN1 m cn x2 VSS sg13_lv_nmos w=0.58u l=0.13u
MN2 x2 D x3 VSS sg13_lv_nmos w=0.58u l=0.13u
MN3 mb m VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP3 mb m VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 x4 mb VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP5 m cn x4 VDD sg13_lv_pmos w=0.30u l=0.13u
MP6 m RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN4 m CLK x5 VSS sg13_lv_nmos w=0.58u l=0.13u
MN5 x5 mb x3 VSS sg13_lv_nmos w=0.58u l=0.13u
MN6 x3 RESET_B VSS VSS sg13_lv_nmos w=0.58u l=0.13u
MN7 mb CLK s VSS sg13_lv_nmos w=0.30u l=0.13u
MP7 mb cn s VDD sg13_lv_pmos w=0.66u l=0.13u
MN8 sn s x6 VSS sg13_lv_nmos w=0.50u l=0.13u
MN9 x6 RESET_B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP8 sn s VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MP9 sn RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP10 x7 sn VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP11 s CLK x7 VDD sg13_lv_pmos w=0.42u l=0.13u
MN10 s cn x8 VSS sg13_lv_nmos w=0.42u l=0.13u
MN11 x8 sn VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN12 Q sn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP12 Q sn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
