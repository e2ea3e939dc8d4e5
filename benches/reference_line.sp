reference line bench: I_REF at the stack port over VDDH from 2.97 to 3.63 V, and over the stack port's voltage from 0.5 to 1.5 V, every other port held at its operating voltage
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
.nodeset v(xref.ctat)=0.45 v(xref.sense)=1.1
.control
dc vsup 2.97 3.63 0.66
let iref_low_na = i(vstack)[0] * 1e9
let iref_high_na = i(vstack)[1] * 1e9
let iref_line_pct = abs(iref_high_na - iref_low_na) / (iref_high_na + iref_low_na) * 200
print iref_low_na iref_high_na iref_line_pct
dc vstack 0.5 1.5 1.0
let compliance_low_na = i(vstack)[0] * 1e9
let compliance_high_na = i(vstack)[1] * 1e9
let iref_compliance_pct = abs(compliance_high_na - compliance_low_na) / (compliance_high_na + compliance_low_na) * 200
print iref_compliance_pct
.endc
.end
