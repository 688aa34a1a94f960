.SUBCKT DFFR_A D CLK RESET_B Q VDD VSS
MN0 cn CLK VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP0 cn CLK VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MN1 cp cn VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 cp cn VDD VDD sg13_lv_pmos w=0.96u l=0.13u
MN2 D cn m VSS sg13_lv_nmos w=0.50u l=0.13u
MP2 D cp m VDD sg13_lv_pmos w=0.86u l=0.13u
MN3 mb m x1 VSS sg13_lv_nmos w=0.58u l=0.13u
MN4 x1 RESET_B VSS VSS sg13_lv_nmos w=0.58u l=0.13u
MP3 mb m VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MP4 mb RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP5 x2 mb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP6 m cn x2 VDD sg13_lv_pmos w=0.42u l=0.13u
MN5 m cp x3 VSS sg13_lv_nmos w=0.42u l=0.13u
MN6 x3 mb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN7 mb cp s VSS sg13_lv_nmos w=0.58u l=0.13u
MP7 mb cn s VDD sg13_lv_pmos w=0.74u l=0.13u
MN8 sf s VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP8 sf s VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP9 x4 sf VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MP10 x4 RESET_B VDD VDD sg13_lv_pmos w=0.50u l=0.13u
MP11 s cp x4 VDD sg13_lv_pmos w=0.50u l=0.13u
MN9 s cn x5 VSS sg13_lv_nmos w=0.42u l=0.13u
MN10 x5 sf x6 VSS sg13_lv_nmos w=0.42u l=0.13u
MN11 x6 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN12 Q s VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP12 Q s VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
