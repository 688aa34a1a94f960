.SUBCKT DFFR_X1 D CLK Q VDD VSS
MN0_1 cn CLK VSS VSS sg13_lv_nmos w=0.48u l=0.13u
MN0_2 VSS CLK cn VSS sg13_lv_nmos w=0.48u l=0.13u
MP0_1 cn CLK VDD VDD sg13_lv_pmos w=0.29u l=0.13u
MP0_2 VDD CLK cn VDD sg13_lv_pmos w=0.29u l=0.13u
MN1_1 D cn m VSS sg13_lv_nmos w=0.15u l=0.13u
MN1_2 m cn D VSS sg13_lv_nmos w=0.15u l=0.13u
MP1_1 D CLK m VDD sg13_lv_pmos w=0.37u l=0.13u
MP1_2 m CLK D VDD sg13_lv_pmos w=0.37u l=0.13u
MN6_1 m CLK x4 VSS sg13_lv_nmos w=0.21u l=0.13u
MN6_2 x4 CLK m VSS sg13_lv_nmos w=0.21u l=0.13u
MN7_1 x4 mb VSS VSS sg13_lv_nmos w=0.21u l=0.13u
MN7_2 VSS mb x4 VSS sg13_lv_nmos w=0.21u l=0.13u
MP5_1 m cn x3 VDD sg13_lv_pmos w=0.29u l=0.13u
MP5_2 x3 cn m VDD sg13_lv_pmos w=0.29u l=0.13u
MP4_1 x3 mb VDD VDD sg13_lv_pmos w=0.29u l=0.13u
MP4_2 VDD mb x3 VDD sg13_lv_pmos w=0.29u l=0.13u
MN2_1 mb m x1 VSS sg13_lv_nmos w=0.29u l=0.13u
MN2_2 x1 m mb VSS sg13_lv_nmos w=0.29u l=0.13u
MN3_1 x1 RESET_B VSS VSS sg13_lv_nmos w=0.27u l=0.13u
MN3_2 VSS RESET_B x1 VSS sg13_lv_nmos w=0.27u l=0.13u
MN4_1 mb m x2 VSS sg13_lv_nmos w=0.29u l=0.13u
MN4_2 x2 m mb VSS sg13_lv_nmos w=0.29u l=0.13u
MN5_1 x2 RESET_B VSS VSS sg13_lv_nmos w=0.27u l=0.13u
MN5_2 VSS RESET_B x2 VSS sg13_lv_nmos w=0.27u l=0.13u
MP2_1 mb m VDD VDD sg13_lv_pmos w=0.56u l=0.13u
MP2_2 VDD m mb VDD sg13_lv_pmos w=0.56u l=0.13u
MP3_1 mb RESET_B VDD VDD sg13_lv_pmos w=0.29u l=0.13u
MP3_2 VDD RESET_B mb VDD sg13_lv_pmos w=0.29u l=0.13u
MN14_1 cn2 CLK VSS VSS sg13_lv_nmos w=0.21u l=0.13u
MN14_2 VSS CLK cn2 VSS sg13_lv_nmos w=0.21u l=0.13u
MP12_1 cn2 CLK VDD VDD sg13_lv_pmos w=0.31u l=0.13u
MP12_2 VDD CLK cn2 VDD sg13_lv_pmos w=0.31u l=0.13u
MN8_1 mb CLK s VSS sg13_lv_nmos w=0.36u l=0.13u
MN8_2 s CLK mb VSS sg13_lv_nmos w=0.36u l=0.13u
MP6_1 mb cn2 s VDD sg13_lv_pmos w=0.41u l=0.13u
MP6_2 s cn2 mb VDD sg13_lv_pmos w=0.41u l=0.13u
MN15_1 s cn2 x7 VSS sg13_lv_nmos w=0.21u l=0.13u
MN15_2 x7 cn2 s VSS sg13_lv_nmos w=0.21u l=0.13u
MN10_1 x7 RESET_B x6 VSS sg13_lv_nmos w=0.21u l=0.13u
MN10_2 x6 RESET_B x7 VSS sg13_lv_nmos w=0.21u l=0.13u
MN11_1 x6 sf VSS VSS sg13_lv_nmos w=0.21u l=0.13u
MN11_2 VSS sf x6 VSS sg13_lv_nmos w=0.21u l=0.13u
MP9_1 s RESET_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MP9_2 VDD RESET_B s VDD sg13_lv_pmos w=0.15u l=0.13u
MP8_1 s sf VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MP8_2 VDD sf s VDD sg13_lv_pmos w=0.15u l=0.13u
MN9_1 sf s VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MN9_2 VSS s sf VSS sg13_lv_nmos w=0.15u l=0.13u
MP7_1 sf s VDD VDD sg13_lv_pmos w=0.18u l=0.13u
MP7_2 VDD s sf VDD sg13_lv_pmos w=0.18u l=0.13u
MN13_1 Q s VSS VSS sg13_lv_nmos w=0.48u l=0.13u
MN13_2 VSS s Q VSS sg13_lv_nmos w=0.48u l=0.13u
MP11_1 Q s VDD VDD sg13_lv_pmos w=0.56u l=0.13u
MP11_2 VDD s Q VDD sg13_lv_pmos w=0.56u l=0.13u
.ENDS
