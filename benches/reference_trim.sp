reference trim bench: I_REF at the stack port, held at 1.2 V, at each of the eight trim codes, set one after the other on one copy
vsup vddh 0 {vdd}
vout istack 0 1.2
vbufr ibufr 0 0.6
vbuff ibuff 0 0.6
vota iota 0 {vdd - 1}
vboost iboost 0 {vdd - 1}
vreplica ireplica 0 {vdd - 1}
vramp iramp 0 0.7
vxbias ixbias 0 0.5
* each trim input is VDDH times its bit, which the control block sets to 0 or 1
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
btrim0 trim0 0 v = v(vddh) * v(bit0)
btrim1 trim1 0 v = v(vddh) * v(bit1)
btrim2 trim2 0 v = v(vddh) * v(bit2)
xref vddh 0 vddh trim0 trim1 trim2 istack ibufr ibuff iota iboost ireplica iramp ixbias reference
* the isolated pair's p-well junction to its NWell and the NWell's to the substrate, which extraction leaves out
xiso xref.ptat vddh 0 isolbox w=45.14u l=59.98u
.nodeset v(xref.ctat)=0.45 v(xref.sense)=1.1
.control
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
op
alter vbit0 dc = 1
alter vbit1 dc = 0
alter vbit2 dc = 0
op
alter vbit0 dc = 0
alter vbit1 dc = 1
alter vbit2 dc = 0
op
alter vbit0 dc = 1
alter vbit1 dc = 1
alter vbit2 dc = 0
op
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 1
op
alter vbit0 dc = 1
alter vbit1 dc = 0
alter vbit2 dc = 1
op
alter vbit0 dc = 0
alter vbit1 dc = 1
alter vbit2 dc = 1
op
alter vbit0 dc = 1
alter vbit1 dc = 1
alter vbit2 dc = 1
op
* each op leaves its own plot, op1 for code 0 to op8 for code 7
let iref_code0_na = op1.vout#branch * 1e9
let iref_code1_na = op2.vout#branch * 1e9
let iref_code2_na = op3.vout#branch * 1e9
let iref_code3_na = op4.vout#branch * 1e9
let iref_code4_na = op5.vout#branch * 1e9
let iref_code5_na = op6.vout#branch * 1e9
let iref_code6_na = op7.vout#branch * 1e9
let iref_code7_na = op8.vout#branch * 1e9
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
