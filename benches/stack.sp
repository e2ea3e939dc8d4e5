stack bench: unit leg against the rect loop's six-segment reference stack at one gate voltage
.include corner.inc
.include stack.inc
vg g 0 {gate}
vleg leg 0 {drain}
vstack top 0 {drain}
xleg leg g 0 0 sg13_hv_nmos w={leg_width} l={length} ng={leg_fingers}
xs1 n1 g 0 0 sg13_hv_nmos w={segment_width} l={length} ng={segment_fingers}
xs2 n2 g n1 0 sg13_hv_nmos w={segment_width} l={length} ng={segment_fingers}
xs3 n3 g n2 0 sg13_hv_nmos w={segment_width} l={length} ng={segment_fingers}
xs4 n4 g n3 0 sg13_hv_nmos w={segment_width} l={length} ng={segment_fingers}
xs5 n5 g n4 0 sg13_hv_nmos w={segment_width} l={length} ng={segment_fingers}
xs6 top g n5 0 sg13_hv_nmos w={segment_width} l={length} ng={segment_fingers}
.control
op
let leg_ua = -i(vleg) * 1e6
let stack_ua = -i(vstack) * 1e6
let ratio = i(vleg) / i(vstack)
print leg_ua stack_ua ratio
.endc
.end
