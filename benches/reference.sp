reference bench: I_REF into a node held at 1 V at code 4, the core's own supply current, I_REF over VDDH from 2.97 to 3.63 V and over its node from 0.5 to 1.5 V
vsup vddh 0 {vdd}
vout iref 0 1.0
xref vddh 0 vddh 0 0 vddh iref reference
.nodeset v(xref.ctat)=0.45 v(xref.sense)=1.1
.control
op
let iref_na = i(vout) * 1e9
let supply_ua = (-i(vsup) - i(vout)) * 1e6
let vctat = v(xref.ctat)
let vptat_mv = v(xref.ptat) * 1e3
print iref_na supply_ua vctat vptat_mv
dc vsup 2.97 3.63 0.66
let iref_low_na = i(vout)[0] * 1e9
let iref_high_na = i(vout)[1] * 1e9
let iref_line_pct = abs(iref_high_na - iref_low_na) / (iref_high_na + iref_low_na) * 200
print iref_low_na iref_high_na iref_line_pct
dc vout 0.5 1.5 1.0
let compliance_low_na = i(vout)[0] * 1e9
let compliance_high_na = i(vout)[1] * 1e9
let iref_compliance_pct = abs(compliance_high_na - compliance_low_na) / (compliance_high_na + compliance_low_na) * 200
print iref_compliance_pct
.endc
.end
