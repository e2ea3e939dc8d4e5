reference bench: I_REF at the stack port, every bank output and the PTAT output IRAMP, each held at its operating voltage, at code 4; the core's supply current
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
op
* sourced currents leave the cell into their source, sunk ones leave the source into the cell
let iref_na = i(vstack) * 1e9
let ibufr_na = -i(vbufr) * 1e9
let ibuff_na = -i(vbuff) * 1e9
let iota_na = -i(vota) * 1e9
let iboost_na = -i(vboost) * 1e9
let ireplica_na = -i(vreplica) * 1e9
let iramp_na = i(vramp) * 1e9
let ixbias_na = i(vxbias) * 1e9
* each bank output against the stack port, as a share of its design ratio (300, 200, 50 and 200 nA against 400 nA)
let errors = vector(6)
let errors[0] = ibufr_na / iref_na / 0.75 - 1
let errors[1] = ibuff_na / iref_na / 0.5 - 1
let errors[2] = iota_na / iref_na / 0.125 - 1
let errors[3] = iboost_na / iref_na / 0.125 - 1
let errors[4] = ireplica_na / iref_na / 0.125 - 1
let errors[5] = ixbias_na / iref_na / 0.5 - 1
let bank_ratio_pct = vecmax(abs(errors)) * 100
let bank_ratio_signed_min_pct = vecmin(errors) * 100
let bank_ratio_signed_max_pct = vecmax(errors) * 100
* the core and start-up: the bank's copy of I_REF is taken as half the stack port, and its PMOS feed as IXBIAS
let supply_ua = (-i(vsup) - 1.5 * i(vstack) - 2 * i(vxbias) - i(vramp)) * 1e6
let total_supply_ua = -i(vsup) * 1e6
let vctat = v(xref.ctat)
print iref_na ibufr_na ibuff_na iota_na iboost_na ireplica_na iramp_na ixbias_na
print bank_ratio_pct bank_ratio_signed_min_pct bank_ratio_signed_max_pct supply_ua total_supply_ua vctat
.endc
.end
