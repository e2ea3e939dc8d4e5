reference partial re-arm bench: VDDH steady with EN high, both mirror gates pulled to VDDH by bench switches from 10 to 30 us and released, with SENSE left to discharge on its own
vsup vddh 0 {vdd}
vstack istack 0 1.2
vbufr ibufr 0 0.6
vbuff ibuff 0 0.6
vota iota 0 {vdd - 1}
vboost iboost 0 {vdd - 1}
vreplica ireplica 0 {vdd - 1}
vramp iramp 0 0.7
vxbias ixbias 0 0.5
xref vddh 0 vddh 0 0 vddh istack ibufr ibuff iota iboost ireplica iramp ixbias reference
* the isolated pair's p-well junction to its NWell and the NWell's to the substrate, which extraction leaves out
xiso xref.ptat vddh 0 isolbox w=45.14u l=59.98u
* each bench switch is a conductance of 1 mS times v(force), which rises and falls in 0.1 us
vforce force 0 pwl(0 0 10u 0 10.1u 1 30u 1 30.1u 0)
bptat xref.pgate vddh i = v(force) * (v(xref.pgate) - v(vddh)) * 1m
bctat xref.cgate vddh i = v(force) * (v(xref.cgate) - v(vddh)) * 1m
.nodeset v(xref.ctat)=0.45 v(xref.sense)=1.1
.control
* gear integration, because trapezoidal steps ring on the source currents after the switches open, and a relative
* tolerance of 1e-5, because at 1e-4 the isolation junction's capacitance, which the kit models as a
* diode, failed that diode's convergence test in runs of the extracted netlist
option method=gear reltol=1e-5
tran 0.1u 200u 0 0.25u
let stack = i(vstack)
meas tran final find stack at=200u
meas tran forced find stack at=30u
let error = abs(stack / final - 1)
meas tran settled when error=0.01 cross=last from=30.1u
* the time from the release; a copy that ends below half of 400 nA has not come back: it reads 1e6 us
let startup_partial_us = abs((settled - 30.1u) * 1e6 * ((settled - 30.1u) gt 0))
let startup_partial_us = startup_partial_us + 1e6 * (final lt 200n)
let partial_forced_na = forced * 1e9
let final_partial_na = final * 1e9
print startup_partial_us partial_forced_na final_partial_na
.endc
.end
