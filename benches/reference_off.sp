reference off bench: the supply current with EN low, every port held at its operating voltage; VDDH ramps from 0 V in 10 us with EN high, EN falls at 30 us, and the current is read over the last 20 us of 100 us
vsup vddh 0 pwl(0 0 10u {vdd})
ven en 0 pwl(0 0 10u {vdd} 30u {vdd} 30.1u 0)
* the held ports follow VDDH, so that none sits above the supply while it ramps
estack istack 0 vddh 0 {1.2 / vdd}
ebufr ibufr 0 vddh 0 {0.6 / vdd}
ebuff ibuff 0 vddh 0 {0.6 / vdd}
eota iota 0 vddh 0 {(vdd - 1) / vdd}
eboost iboost 0 vddh 0 {(vdd - 1) / vdd}
ereplica ireplica 0 vddh 0 {(vdd - 1) / vdd}
eramp iramp 0 vddh 0 {0.7 / vdd}
exbias ixbias 0 vddh 0 {0.5 / vdd}
xref vddh 0 en 0 0 vddh istack ibufr ibuff iota iboost ireplica iramp ixbias reference
* the isolated pair's p-well junction to its NWell and the NWell's to the substrate, which extraction leaves out
xiso xref.ptat vddh 0 isolbox w=45.14u l=59.98u
.control
* gear integration, because trapezoidal steps ring on the source currents after EN's edge, and a relative
* tolerance of 1e-5, because at 1e-4 the isolation junction's capacitance, which the kit models as a
* diode, failed that diode's convergence test in runs of the extracted netlist
option method=gear reltol=1e-5
tran 0.1u 100u 0 0.25u uic
let supply = -i(vsup)
let stack = i(estack)
meas tran on_supply avg supply from=20u to=30u
meas tran off_supply avg supply from=80u to=100u
meas tran off_stack avg stack from=80u to=100u
let on_supply_ua = on_supply * 1e6
let off_current_na = off_supply * 1e9
let off_iref_na = off_stack * 1e9
print on_supply_ua off_current_na off_iref_na
.endc
.end
