reference off bench: the supply current with EN low, every port held at its operating voltage; EN falls from high at 10 us, so the cell reaches its off state as it would in use, and the current is read over the last 20 us of 200 us
vsup vddh 0 {vdd}
ven en 0 pwl(0 {vdd} 10u {vdd} 10.1u 0)
vstack istack 0 1.2
vbufr ibufr 0 0.6
vbuff ibuff 0 0.6
vota iota 0 {vdd - 1}
vboost iboost 0 {vdd - 1}
vreplica ireplica 0 {vdd - 1}
vramp iramp 0 {vdd - 1}
vxbias ixbias 0 0.5
xref vddh 0 en 0 0 vddh istack ibufr ibuff iota iboost ireplica iramp ixbias reference
.nodeset v(xref.ctat)=0.45 v(xref.sense)=1.1
.control
option method=gear
option reltol=1e-4
tran 0.1u 200u 0 1u
let supply = -i(vsup)
let stack = i(vstack)
meas tran on_supply avg supply from=5u to=10u
meas tran off_supply avg supply from=180u to=200u
meas tran off_stack avg stack from=180u to=200u
let on_supply_ua = on_supply * 1e6
let off_current_na = off_supply * 1e9
let off_iref_na = off_stack * 1e9
print on_supply_ua off_current_na off_iref_na
.endc
.end
