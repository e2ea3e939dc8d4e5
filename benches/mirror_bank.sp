ratioed mirror bench: 1:1:4:12 hv NMOS and hv PMOS mirrors at a 200 nA input, every drain at the input's voltage
vsup vdd 0 {vdd}

* NMOS: each output is held at IN by a follower and measured by its source
iinn vdd inn 200n
xnmos inn on1 on2 on3 0 mirror_nmos_bank
en1 sn1 0 inn 0 1
vn1 sn1 on1 0
en2 sn2 0 inn 0 1
vn2 sn2 on2 0
en3 sn3 0 inn 0 1
vn3 sn3 on3 0

* PMOS
iinp inp 0 200n
xpmos inp op1 op2 op3 vdd 0 mirror_pmos_bank
ep1 sp1 0 inp 0 1
vp1 op1 sp1 0
ep2 sp2 0 inp 0 1
vp2 op2 sp2 0
ep3 sp3 0 inp 0 1
vp3 op3 sp3 0

.control
op
let nmos_out1_pct = (i(vn1) / 200n - 1) * 100
let nmos_out2_pct = (i(vn2) / (4 * 200n) - 1) * 100
let nmos_out3_pct = (i(vn3) / (12 * 200n) - 1) * 100
let pmos_out1_pct = (i(vp1) / 200n - 1) * 100
let pmos_out2_pct = (i(vp2) / (4 * 200n) - 1) * 100
let pmos_out3_pct = (i(vp3) / (12 * 200n) - 1) * 100
let nmos_errors = vector(3)
let nmos_errors[0] = abs(nmos_out1_pct)
let nmos_errors[1] = abs(nmos_out2_pct)
let nmos_errors[2] = abs(nmos_out3_pct)
let pmos_errors = vector(3)
let pmos_errors[0] = abs(pmos_out1_pct)
let pmos_errors[1] = abs(pmos_out2_pct)
let pmos_errors[2] = abs(pmos_out3_pct)
let nmos_error_pct = vecmax(nmos_errors)
let pmos_error_pct = vecmax(pmos_errors)
print nmos_out1_pct nmos_out2_pct nmos_out3_pct pmos_out1_pct pmos_out2_pct pmos_out3_pct
print nmos_error_pct pmos_error_pct
.endc
.end
