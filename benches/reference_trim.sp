reference trim bench: I_REF at the stack port, held at 1.2 V, at each of the eight trim codes, the bank's other outputs on shared held nodes
vsup vddh 0 {vdd}
vbufr ibufr 0 0.6
vbuff ibuff 0 0.6
vota iota 0 {vdd - 1}
vboost iboost 0 {vdd - 1}
vreplica ireplica 0 {vdd - 1}
vramp iramp 0 {vdd - 1}
vxbias ixbias 0 0.5
v0 i0 0 1.2
v1 i1 0 1.2
v2 i2 0 1.2
v3 i3 0 1.2
v4 i4 0 1.2
v5 i5 0 1.2
v6 i6 0 1.2
v7 i7 0 1.2
xcode0 vddh 0 vddh 0 0 0 i0 ibufr ibuff iota iboost ireplica iramp ixbias reference
xcode1 vddh 0 vddh vddh 0 0 i1 ibufr ibuff iota iboost ireplica iramp ixbias reference
xcode2 vddh 0 vddh 0 vddh 0 i2 ibufr ibuff iota iboost ireplica iramp ixbias reference
xcode3 vddh 0 vddh vddh vddh 0 i3 ibufr ibuff iota iboost ireplica iramp ixbias reference
xcode4 vddh 0 vddh 0 0 vddh i4 ibufr ibuff iota iboost ireplica iramp ixbias reference
xcode5 vddh 0 vddh vddh 0 vddh i5 ibufr ibuff iota iboost ireplica iramp ixbias reference
xcode6 vddh 0 vddh 0 vddh vddh i6 ibufr ibuff iota iboost ireplica iramp ixbias reference
xcode7 vddh 0 vddh vddh vddh vddh i7 ibufr ibuff iota iboost ireplica iramp ixbias reference
.nodeset v(xcode0.ctat)=0.45 v(xcode1.ctat)=0.45 v(xcode2.ctat)=0.45 v(xcode3.ctat)=0.45
.nodeset v(xcode4.ctat)=0.45 v(xcode5.ctat)=0.45 v(xcode6.ctat)=0.45 v(xcode7.ctat)=0.45
.nodeset v(xcode0.sense)=1.1 v(xcode1.sense)=1.1 v(xcode2.sense)=1.1 v(xcode3.sense)=1.1 v(xcode4.sense)=1.1 v(xcode5.sense)=1.1 v(xcode6.sense)=1.1 v(xcode7.sense)=1.1
.control
op
let iref_code0_na = i(v0) * 1e9
let iref_code1_na = i(v1) * 1e9
let iref_code2_na = i(v2) * 1e9
let iref_code3_na = i(v3) * 1e9
let iref_code4_na = i(v4) * 1e9
let iref_code5_na = i(v5) * 1e9
let iref_code6_na = i(v6) * 1e9
let iref_code7_na = i(v7) * 1e9
let steps = vector(7)
let steps[0] = iref_code1_na - iref_code0_na
let steps[1] = iref_code2_na - iref_code1_na
let steps[2] = iref_code3_na - iref_code2_na
let steps[3] = iref_code4_na - iref_code3_na
let steps[4] = iref_code5_na - iref_code4_na
let steps[5] = iref_code6_na - iref_code5_na
let steps[6] = iref_code7_na - iref_code6_na
let ratios = vector(7)
let ratios[0] = iref_code1_na / iref_code0_na
let ratios[1] = iref_code2_na / iref_code1_na
let ratios[2] = iref_code3_na / iref_code2_na
let ratios[3] = iref_code4_na / iref_code3_na
let ratios[4] = iref_code5_na / iref_code4_na
let ratios[5] = iref_code6_na / iref_code5_na
let ratios[6] = iref_code7_na / iref_code6_na
* a step is one code's move as a share of the current it moves from; as a share of code 4 the steps are also printed
let trim_step_min_pct = (vecmin(ratios) - 1) * 100
let trim_step_max_pct = (vecmax(ratios) - 1) * 100
let step_min_code4_pct = vecmin(steps) / iref_code4_na * 100
let step_max_code4_pct = vecmax(steps) / iref_code4_na * 100
let trim_monotonic = vecmin(steps) gt 0
let range_low_pct = (iref_code0_na / iref_code4_na - 1) * 100
let range_high_pct = (iref_code7_na / iref_code4_na - 1) * 100
print iref_code0_na iref_code1_na iref_code2_na iref_code3_na iref_code4_na iref_code5_na iref_code6_na iref_code7_na
print trim_step_min_pct trim_step_max_pct trim_monotonic step_min_code4_pct step_max_code4_pct range_low_pct range_high_pct
.endc
.end
