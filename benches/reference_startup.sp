reference start-up bench: three copies from every node at 0 V, VDDH ramped in 10 us, VDDH ramped in 1 ms, and EN raised at 20 us, lowered at 300 us and raised again at 400 us
vfast vfast 0 pwl(0 0 10u {vdd})
vslow vslow 0 pwl(0 0 1m {vdd})
vsup vsup 0 {vdd}
ven en 0 pwl(0 0 20u 0 20.1u {vdd} 300u {vdd} 300.1u 0 400u 0 400.1u {vdd})
vout_fast ifast 0 1.2
vout_slow islow 0 1.2
vout_en ien 0 1.2
vbufr ibufr 0 0.6
vbuff ibuff 0 0.6
vxbias ixbias 0 0.5
* the outputs that sink from near VDDH are held at each copy's own supply
xfast vfast 0 vfast 0 0 vfast ifast ibufr ibuff vfast vfast vfast vfast ixbias reference
xslow vslow 0 vslow 0 0 vslow islow ibufr ibuff vslow vslow vslow vslow ixbias reference
xen vsup 0 en 0 0 vsup ien ibufr ibuff vsup vsup vsup vsup ixbias reference
.control
* gear, because trapezoidal steps ring between points on the source currents
option method=gear
option reltol=1e-4
tran 0.1u 1.1m 0 1u
let fast = i(vout_fast)
let slow = i(vout_slow)
let enable = i(vout_en)
meas tran fast_final find fast at=1.1m
meas tran slow_final find slow at=1.1m
meas tran en_final find enable at=1.1m
let fast_error = abs(fast / fast_final - 1)
let slow_error = abs(slow / slow_final - 1)
let en_error = abs(enable / en_final - 1)
meas tran fast_last when fast_error=0.01 cross=last
meas tran slow_last when slow_error=0.01 cross=last
meas tran en_first when en_error=0.01 cross=last from=20u to=290u
meas tran en_last when en_error=0.01 cross=last
* times from the end of each ramp and from EN rising; a copy already within 1% then reads 0
let times = vector(4)
let times[0] = (fast_last - 10u) * 1e6
let times[1] = (slow_last - 1m) * 1e6
let times[2] = (en_first - 20u) * 1e6
let times[3] = (en_last - 400u) * 1e6
let times = abs(times * (times gt 0))
let startup_ramp_fast_us = times[0]
let startup_ramp_slow_us = times[1]
let startup_en_us = times[2]
let startup_en_again_us = times[3]
let startup_us = vecmax(times)
let slow_settled_at_us = slow_last * 1e6
let final_fast_na = fast_final * 1e9
let final_slow_na = slow_final * 1e9
let final_en_na = en_final * 1e9
meas tran off_en find enable at=390u
let kick_end_v = v(xfast.kick)[length(time) - 1]
let off_en_na = off_en * 1e9
print startup_ramp_fast_us startup_ramp_slow_us startup_en_us startup_en_again_us startup_us slow_settled_at_us
print final_fast_na final_slow_na final_en_na off_en_na kick_end_v
.endc
.end
