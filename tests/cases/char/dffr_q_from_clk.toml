# DFFR_X1 as extracted, with the input of its output inverter, the devices whose drain or source is Q, moved
# to a net that an inverter pair drives from CLK, so that Q follows CLK and stores nothing
cell = "DFFR_X1"
output = "Q"
gate = "clk_follow"
add = [
    "Xfollow_pmos_1 clk_bar CLK VDD VDD sg13_lv_pmos w=0.56u l=0.13u",
    "Xfollow_nmos_1 clk_bar CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u",
    "Xfollow_pmos_2 clk_follow clk_bar VDD VDD sg13_lv_pmos w=0.56u l=0.13u",
    "Xfollow_nmos_2 clk_follow clk_bar VSS VSS sg13_lv_nmos w=0.42u l=0.13u",
]
