diff pair bench: input offset of the hv PMOS pair with both drains held at one voltage
* G1 is swept about G2, and the offset is the G1 - G2 at which the drain currents are equal
vsup vdd 0 {vdd}
itail vdd s 200n
vd1 d1 0 0.6
vd2 d2 0 0.6
vcm cm 0 0.2
vin g1 0 0.2
xdut d1 d2 g1 cm s vdd 0 diff_pair
.control
dc vin 0.15 0.25 0.0005
let difference = i(vd1) - i(vd2)
meas dc balance find v(g1) when difference = 0
let offset_mv = (balance - 0.2) * 1000
print offset_mv
.endc
.end
