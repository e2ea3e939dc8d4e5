reference temperature bench: I_REF at the stack port, held at 1.2 V, at code 4 over -40 to 85 C in 1 C steps, against its 27 C value
vsup vddh 0 {vdd}
vout istack 0 1.2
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
dc temp -40 85 1
let iref = i(vout) * 1e9
let iref_cold_na = iref[0]
let iref_room_na = iref[67]
let iref_hot_na = iref[125]
let cold_pct = (iref_cold_na / iref_room_na - 1) * 100
let hot_pct = (iref_hot_na / iref_room_na - 1) * 100
let ends = vector(2)
let ends[0] = abs(cold_pct)
let ends[1] = abs(hot_pct)
let iref_temperature_pct = vecmax(ends)
let iref_drift_pct = vecmax(abs(iref / iref_room_na - 1)) * 100
print iref_cold_na iref_room_na iref_hot_na cold_pct hot_pct iref_temperature_pct iref_drift_pct
.endc
.end
