[device]
model = "sg13_hv_nmos"
finger_width_um = 10.0
[[corner]]
name = "tt"
n = 1.36 1.37
