reference start-up bench, enable: VDDH steady with EN low, EN raised at 10 us, lowered at 70 us and raised again at 100 us
vsup vddh 0 {vdd}
ven en 0 pwl(0 0 10u 0 10.1u {vdd} 70u {vdd} 70.1u 0 100u 0 100.1u {vdd})
vout istack 0 1.2
vbufr ibufr 0 0.6
vbuff ibuff 0 0.6
vxbias ixbias 0 0.5
vramp iramp 0 0.7
xref vddh 0 en 0 0 vddh istack ibufr ibuff vddh vddh vddh iramp ixbias reference
* the isolated pair's p-well junction to its NWell and the NWell's to the substrate, which extraction leaves out
xiso xref.ptat vddh 0 isolbox w=45.14u l=59.98u
.control
* gear integration, because trapezoidal steps ring on the source currents after EN's edges, and a relative
* tolerance of 1e-5, because at 1e-4 the isolation junction's capacitance, which the kit models as a
* diode, failed that diode's convergence test in runs of the extracted netlist
option method=gear reltol=1e-5
tran 0.1u 160u 0 0.25u
let stack = i(vout)
meas tran final find stack at=160u
meas tran first_final find stack at=65u
let error = abs(stack / final - 1)
meas tran first when error=0.01 cross=last from=10u to=65u
meas tran again when error=0.01 cross=last from=100u
meas tran off_en find stack at=95u
* times from each rise of EN
* a copy that ends below half of 400 nA has not left its zero-current state: it reads 1e6 us
let startup_en_us = abs((first - 10.1u) * 1e6 * ((first - 10.1u) gt 0))
let startup_en_us = startup_en_us + 1e6 * (first_final lt 200n)
let startup_en_again_us = abs((again - 100.1u) * 1e6 * ((again - 100.1u) gt 0))
let startup_en_again_us = startup_en_again_us + 1e6 * (final lt 200n)
let times = vector(2)
let times[0] = startup_en_us
let times[1] = startup_en_again_us
let startup_en_worst_us = vecmax(times)
let final_en_na = final * 1e9
let first_final_na = first_final * 1e9
let off_en_na = off_en * 1e9
print startup_en_us startup_en_again_us startup_en_worst_us final_en_na first_final_na off_en_na
.endc
.end
