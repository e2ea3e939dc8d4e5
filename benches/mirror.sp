mirror bench: 1:1 ratio with both drains at the same voltage
vsup vdd 0 {vdd}
iin vdd in 10u
xdut in out 0 mirror
eout sense 0 in 0 1
vout sense out 0
.control
op
let iout_ua = i(vout) * 1e6
let ratio_signed_pct = (i(vout) / 10u - 1) * 100
let ratio_error_pct = abs(ratio_signed_pct)
print iout_ua ratio_signed_pct ratio_error_pct
.endc
.end
