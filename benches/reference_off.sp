reference off bench: supply current with EN low, every port held at its operating voltage
vsup vddh 0 {vdd}
vstack istack 0 1.2
vbufr ibufr 0 0.6
vbuff ibuff 0 0.6
vota iota 0 {vdd - 1}
vboost iboost 0 {vdd - 1}
vreplica ireplica 0 {vdd - 1}
vramp iramp 0 {vdd - 1}
vxbias ixbias 0 0.5
xref vddh 0 0 0 0 vddh istack ibufr ibuff iota iboost ireplica iramp ixbias reference
.control
op
let off_current_na = -i(vsup) * 1e9
let off_iref_na = i(vstack) * 1e9
print off_current_na off_iref_na
.endc
.end
