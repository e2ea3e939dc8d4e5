resistor bench: two ratioed rppd strings, A of four times the segments of B, each across 0.1 V
vsup vdd 0 {vdd}
xdut pa 0 pb 0 0 resistor_ratio
va pa 0 0.1
vb pb 0 0.1
.control
op
let ra_kohm = 0.1 / abs(i(va)) / 1e3
let rb_kohm = 0.1 / abs(i(vb)) / 1e3
let ratio_signed_pct = (ra_kohm / (4 * rb_kohm) - 1) * 100
let ratio_error_pct = abs(ratio_signed_pct)
print ra_kohm rb_kohm ratio_signed_pct ratio_error_pct
.endc
.end
