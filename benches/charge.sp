charge bench: the four legs of the code 15 array driven by the channel's gate waveform
.include corner.inc
.include pulse.inc
vg g 0 pwl(0 0 {start} 0 {start + edge} {low} {rise_start} {low} {rect_start} {high}
+ {fall_start} {high} {fall_end} {low} {fall_end + edge} 0 {stop} 0)
v1 d1 0 {drain}
v2 d2 0 {drain}
v4 d4 0 {drain}
v8 d8 0 {drain}
x1 d1 g 0 0 sg13_hv_nmos w={unit_width} l={length} ng={unit_fingers}
x2 d2 g 0 0 sg13_hv_nmos w={2 * unit_width} l={length} ng={2 * unit_fingers}
x4 d4 g 0 0 sg13_hv_nmos w={4 * unit_width} l={length} ng={4 * unit_fingers}
x8 d8 g 0 0 sg13_hv_nmos w={8 * unit_width} l={length} ng={8 * unit_fingers}
.csparam stop = {stop}
.csparam step = {step}
.csparam kick_start = {start}
.csparam kick_end = {start + kick}
.control
tran $&step $&stop 0 $&step
* the code 1 column has every leg on during the kick at the start of the arm
let kicked = (time ge $&kick_start) * (time lt $&kick_end)
let code1 = -i(v1) - kicked * (i(v2) + i(v4) + i(v8))
let code15 = -(i(v1) + i(v2) + i(v4) + i(v8))
wrdata current.txt code1 code15
.endc
.end
