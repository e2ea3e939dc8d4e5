device_iso bench: body effect of device_nmos_isolated, its body on its source against its body on VSS
* both copies have their source 0.1 V above VSS, the same gate-source voltage and 1 V on the drain
vsup vdd 0 {vdd}
vs s 0 0.1
vg g s 0.45
vdb db 0 1
xb db g s s vdd 0 device_nmos_isolated
vdv dv 0 1
xv dv g s 0 vdd 0 device_nmos_isolated
.control
op
let iso_body_na = -i(vdb) * 1e9
let iso_vss_na = -i(vdv) * 1e9
let iso_body_ratio = i(vdb) / i(vdv)
print iso_body_na iso_vss_na iso_body_ratio
.endc
.end
