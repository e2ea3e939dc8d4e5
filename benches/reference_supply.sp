reference supply-rejection bench: the change of I_REF at the stack port for 100 mV of VDDH at 1 kHz, 100 kHz and 1 MHz, every port held at its operating voltage
vsup vddh 0 dc {vdd} ac 0.1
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
ac dec 20 100 10meg
let change = abs(i(vstack))
meas ac supply_1khz find change at=1k
meas ac supply_100khz find change at=100k
meas ac supply_1mhz find change at=1meg
let iref_supply_1khz_na = supply_1khz * 1e9
let iref_supply_100khz_na = supply_100khz * 1e9
let iref_supply_1mhz_na = supply_1mhz * 1e9
print iref_supply_1khz_na iref_supply_100khz_na iref_supply_1mhz_na
.endc
.end
