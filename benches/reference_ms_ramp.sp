reference start-up bench, 1 ms ramp: every node at 0 V, VDDH ramped to its corner value in 1 ms with EN tied to VDDH
vsup vddh 0 pwl(0 0 1m {vdd})
* the held ports follow VDDH, so that none sits above the supply while it ramps
estack istack 0 vddh 0 {1.2 / vdd}
ebufr ibufr 0 vddh 0 {0.6 / vdd}
ebuff ibuff 0 vddh 0 {0.6 / vdd}
exbias ixbias 0 vddh 0 {0.5 / vdd}
eramp iramp 0 vddh 0 {0.7 / vdd}
* the outputs that sink from near VDDH are tied to it
xref vddh 0 vddh 0 0 vddh istack ibufr ibuff vddh vddh vddh iramp ixbias reference
* the isolated pair's p-well junction to its NWell and the NWell's to the substrate, which extraction leaves out
xiso xref.ptat vddh 0 isolbox w=45.14u l=59.98u
.control
* gear integration, because trapezoidal steps ring on the source currents after a fast edge, and a relative
* tolerance of 1e-5, because at 1e-4 the isolation junction's capacitance, which the kit models as a
* diode, failed that diode's convergence test in runs of the extracted netlist
option method=gear reltol=1e-5
tran 1u 1.05m 0 0.5u uic
let stack = i(estack)
meas tran final find stack at=1.05m
let error = abs(stack / final - 1)
meas tran settled when error=0.01 cross=last
* the time from the end of the ramp; a copy already within 1% then reads 0
* a copy that ends below half of 400 nA has not left its zero-current state: it reads 1e6 us
let startup_ramp_ms_us = abs((settled - 1m) * 1e6 * ((settled - 1m) gt 0))
let startup_ramp_ms_us = startup_ramp_ms_us + 1e6 * (final lt 200n)
let ms_settled_at_us = settled * 1e6
let final_ms_na = final * 1e9
print startup_ramp_ms_us ms_settled_at_us final_ms_na
.endc
.end
