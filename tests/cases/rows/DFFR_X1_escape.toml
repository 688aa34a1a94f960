name = "DFFR_X1"
function = "Q = D at the rising edge of CLK; Q = 0 while RESET_B is low"
kit_cell = "sg13g2_dfrbpq_1"

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "CLK"
direction = "input"

[[pin]]
name = "RESET_B"
direction = "input"

[[pin]]
name = "Q"
direction = "output"
function = "IQ"

[ff]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"

[[device]]
names = ["MN0"]
kind = "sg13_lv_nmos"
w_um = 0.96
base_fingers = 1

[[device]]
names = ["MP0"]
kind = "sg13_lv_pmos"
w_um = 0.58
base_fingers = 1

[[device]]
names = ["MN1"]
kind = "sg13_lv_nmos"
w_um = 0.3
base_fingers = 1

[[device]]
names = ["MP1"]
kind = "sg13_lv_pmos"
w_um = 0.74
base_fingers = 1

[[device]]
names = ["MN6"]
kind = "sg13_lv_nmos"
w_um = 0.42
base_fingers = 1

[[device]]
names = ["MN7"]
kind = "sg13_lv_nmos"
w_um = 0.42
base_fingers = 1

[[device]]
names = ["MP5"]
kind = "sg13_lv_pmos"
w_um = 0.58
base_fingers = 1

[[device]]
names = ["MP4"]
kind = "sg13_lv_pmos"
w_um = 0.58
base_fingers = 1

[[device]]
names = ["MN2"]
kind = "sg13_lv_nmos"
w_um = 0.58
base_fingers = 1

[[device]]
names = ["MN3"]
kind = "sg13_lv_nmos"
w_um = 0.54
base_fingers = 1

[[device]]
names = ["MN4"]
kind = "sg13_lv_nmos"
w_um = 0.58
base_fingers = 1

[[device]]
names = ["MN5"]
kind = "sg13_lv_nmos"
w_um = 0.54
base_fingers = 1

[[device]]
names = ["MP2"]
kind = "sg13_lv_pmos"
w_um = 1.12
base_fingers = 1

[[device]]
names = ["MP3"]
kind = "sg13_lv_pmos"
w_um = 0.58
base_fingers = 1

[[device]]
names = ["MN14"]
kind = "sg13_lv_nmos"
w_um = 0.42
base_fingers = 1

[[device]]
names = ["MP12"]
kind = "sg13_lv_pmos"
w_um = 0.62
base_fingers = 1

[[device]]
names = ["MN8"]
kind = "sg13_lv_nmos"
w_um = 0.72
base_fingers = 1

[[device]]
names = ["MP6"]
kind = "sg13_lv_pmos"
w_um = 0.82
base_fingers = 1

[[device]]
names = ["MN15"]
kind = "sg13_lv_nmos"
w_um = 0.42
base_fingers = 1

[[device]]
names = ["MN10"]
kind = "sg13_lv_nmos"
w_um = 0.42
base_fingers = 1

[[device]]
names = ["MN11"]
kind = "sg13_lv_nmos"
w_um = 0.42
base_fingers = 1

[[device]]
names = ["MP9"]
kind = "sg13_lv_pmos"
w_um = 0.3
base_fingers = 1

[[device]]
names = ["MP8"]
kind = "sg13_lv_pmos"
w_um = 0.3
base_fingers = 1

[[device]]
names = ["MN9"]
kind = "sg13_lv_nmos"
w_um = 0.3
base_fingers = 1

[[device]]
names = ["MP7"]
kind = "sg13_lv_pmos"
w_um = 0.36
base_fingers = 1

[[device]]
names = ["MN13"]
kind = "sg13_lv_nmos"
w_um = 0.96
base_fingers = 1

[[device]]
names = ["MP11"]
kind = "sg13_lv_pmos"
w_um = 1.12
base_fingers = 1
