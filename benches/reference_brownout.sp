reference brown-out bench: VDDH steady with EN tied to it, falls to 0 V from 10 to 20 us, stays there for 100 us and returns in 10 us
vsup vddh 0 pwl(0 {vdd} 10u {vdd} 20u 0 120u 0 130u {vdd})
* the held ports follow VDDH, so that none sits above the supply while it falls
estack istack 0 vddh 0 {1.2 / vdd}
ebufr ibufr 0 vddh 0 {0.6 / vdd}
ebuff ibuff 0 vddh 0 {0.6 / vdd}
exbias ixbias 0 vddh 0 {0.5 / vdd}
eramp iramp 0 vddh 0 {0.7 / vdd}
eota iota 0 vddh 0 {(vdd - 1) / vdd}
eboost iboost 0 vddh 0 {(vdd - 1) / vdd}
ereplica ireplica 0 vddh 0 {(vdd - 1) / vdd}
xref vddh 0 vddh 0 0 vddh istack ibufr ibuff iota iboost ireplica iramp ixbias reference
* the isolated pair's p-well junction to its NWell and the NWell's to the substrate, which extraction leaves out
xiso xref.ptat vddh 0 isolbox w=45.14u l=59.98u
.nodeset v(xref.ctat)=0.45 v(xref.sense)=1.1
.control
* gear integration, because trapezoidal steps ring on the source currents after a fast edge, and a relative
* tolerance of 1e-5, because at 1e-4 the isolation junction's capacitance, which the kit models as a
* diode, failed that diode's convergence test in runs of the extracted netlist
option method=gear reltol=1e-5
tran 0.1u 200u 0 0.25u
let stack = i(estack)
meas tran before find stack at=10u
meas tran final find stack at=200u
meas tran dip find stack at=120u
let error = abs(stack / final - 1)
meas tran settled when error=0.01 cross=last from=130u
* the time from VDDH's return; a copy that ends below half of 400 nA has stayed at zero: it reads 1e6 us
let startup_brownout_us = abs((settled - 130u) * 1e6 * ((settled - 130u) gt 0))
let startup_brownout_us = startup_brownout_us + 1e6 * (final lt 200n)
let before_brownout_na = before * 1e9
let dip_na = dip * 1e9
let final_brownout_na = final * 1e9
print startup_brownout_us before_brownout_na dip_na final_brownout_na
.endc
.end
