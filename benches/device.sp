device bench: on-resistance and off leakage of the signed-off switches
* each switch carries a 10 mV drop with its gate at the supply rail that turns it on
vsup vdd 0 {vdd}
vlow low 0 0
vvg vg 0 0.7
vdn dn low 10m
xn dn vdd low 0 device_nmos
vdv dv vg 10m
xv dv vdd vg 0 device_nmos
voff doff 0 0.7
xoff doff 0 0 0 device_nmos
vdp dp vdd -10m
xp dp 0 vdd vdd 0 device_pmos
.control
op
let nmos_ron_ohm = 10m / -i(vdn)
let nmos_ron_vg_ohm = 10m / -i(vdv)
let nmos_off_pa = -i(voff) * 1e12
let pmos_ron_ohm = 10m / i(vdp)
print nmos_ron_ohm nmos_ron_vg_ohm nmos_off_pa pmos_ron_ohm
.endc
.end
