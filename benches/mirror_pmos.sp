hv PMOS mirror bench: 1:1 ratio at 400 nA with both drains at the same voltage
vsup vdd 0 {vdd}
iin in 0 400n
xdut in out vdd 0 mirror_pmos
eout sense 0 in 0 1
vout out sense 0
.control
op
let iout_ua = i(vout) * 1e6
let ratio_signed_pct = (i(vout) / 400n - 1) * 100
let ratio_error_pct = abs(ratio_signed_pct)
print iout_ua ratio_signed_pct ratio_error_pct
.endc
.end
