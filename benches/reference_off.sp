reference off bench: the supply current with EN low, every port held at its operating voltage; VDDH ramps from 0 V in 10 us with EN high, EN falls at 50 us, and the current is read over the last 20 us of 200 us
vsup vddh 0 pwl(0 0 10u {vdd})
ven en 0 pwl(0 0 10u {vdd} 50u {vdd} 50.1u 0)
vstack istack 0 1.2
vbufr ibufr 0 0.6
vbuff ibuff 0 0.6
vota iota 0 {vdd - 1}
vboost iboost 0 {vdd - 1}
vreplica ireplica 0 {vdd - 1}
vramp iramp 0 0.7
vxbias ixbias 0 0.5
xref vddh 0 en 0 0 vddh istack ibufr ibuff iota iboost ireplica iramp ixbias reference
.control
* the start-up benches' settings: gear integration with the KLU solver, steps of at most 0.25 us, and 1 fF
* from every node to ground. An operating point computed with EN low found a false state on the extracted
* netlist (a supply current of -32.9 uA at tt), and one computed with EN high followed by EN falling
* stopped with too small a time step at fast_cold; from a ramp of VDDH the cell reaches its states as in use
option klu
option method=gear
option reltol=1e-4
option cshunt=1e-15
tran 0.1u 200u 0 0.25u
let supply = -i(vsup)
let stack = i(vstack)
meas tran on_supply avg supply from=40u to=50u
meas tran off_supply avg supply from=180u to=200u
meas tran off_stack avg stack from=180u to=200u
let on_supply_ua = on_supply * 1e6
let off_current_na = off_supply * 1e9
let off_iref_na = off_stack * 1e9
print on_supply_ua off_current_na off_iref_na
.endc
.end
