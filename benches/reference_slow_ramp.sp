reference start-up bench, slow ramp: every node at 0 V, VDDH ramped to its corner value in 1 ms with EN tied to VDDH
vsup vddh 0 pwl(0 0 1m {vdd})
vout istack 0 1.2
vbufr ibufr 0 0.6
vbuff ibuff 0 0.6
vxbias ixbias 0 0.5
vramp iramp 0 0.7
* the outputs that sink from near VDDH are held at the supply
xref vddh 0 vddh 0 0 vddh istack ibufr ibuff vddh vddh vddh iramp ixbias reference
.control
* gear integration with the KLU solver, steps of at most 0.5 us, and 1 fF from every node to ground.
* Other settings stopped with too small a time step in some runs of the extracted netlist as the
* core starts; a sweep of three settings over six corners (tt, slow_hot, fast_cold and each at -40 C,
* 2.97 V) on the extracted netlist found this one passing in all of them
option klu
option method=gear
option reltol=1e-4
option cshunt=1e-15
tran 1u 1.08m 0 0.5u
let stack = i(vout)
meas tran final find stack at=1.08m
let error = abs(stack / final - 1)
meas tran settled when error=0.01 cross=last
* the time from the end of the ramp; a copy already within 1% then reads 0
* a copy that ends below half of 400 nA has not left its zero-current state: it reads 1e6 us
let startup_ramp_slow_us = abs((settled - 1m) * 1e6 * ((settled - 1m) gt 0))
let startup_ramp_slow_us = startup_ramp_slow_us + 1e6 * (final lt 200n)
let slow_settled_at_us = settled * 1e6
let final_slow_na = final * 1e9
print startup_ramp_slow_us slow_settled_at_us final_slow_na
.endc
.end
