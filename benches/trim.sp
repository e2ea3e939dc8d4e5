trim bench: the trimmed rppd string at each of its eight codes, 400 nA from PLUS to MINUS at VSS
vsup vdd 0 {vdd}
xcode0 p0 0 0 0 0 0 resistor_trim
xcode1 p1 0 vdd 0 0 0 resistor_trim
xcode2 p2 0 0 vdd 0 0 resistor_trim
xcode3 p3 0 vdd vdd 0 0 resistor_trim
xcode4 p4 0 0 0 vdd 0 resistor_trim
xcode5 p5 0 vdd 0 vdd 0 resistor_trim
xcode6 p6 0 0 vdd vdd 0 resistor_trim
xcode7 p7 0 vdd vdd vdd 0 resistor_trim
i0 0 p0 400n
i1 0 p1 400n
i2 0 p2 400n
i3 0 p3 400n
i4 0 p4 400n
i5 0 p5 400n
i6 0 p6 400n
i7 0 p7 400n
.control
op
let r_code0_kohm = v(p0) / 400n / 1e3
let r_code1_kohm = v(p1) / 400n / 1e3
let r_code2_kohm = v(p2) / 400n / 1e3
let r_code3_kohm = v(p3) / 400n / 1e3
let r_code4_kohm = v(p4) / 400n / 1e3
let r_code5_kohm = v(p5) / 400n / 1e3
let r_code6_kohm = v(p6) / 400n / 1e3
let r_code7_kohm = v(p7) / 400n / 1e3
let steps = vector(7)
let steps[0] = r_code0_kohm - r_code1_kohm
let steps[1] = r_code1_kohm - r_code2_kohm
let steps[2] = r_code2_kohm - r_code3_kohm
let steps[3] = r_code3_kohm - r_code4_kohm
let steps[4] = r_code4_kohm - r_code5_kohm
let steps[5] = r_code5_kohm - r_code6_kohm
let steps[6] = r_code6_kohm - r_code7_kohm
let step_min_pct = vecmin(steps) / r_code4_kohm * 100
let step_max_pct = vecmax(steps) / r_code4_kohm * 100
let range_low_pct = (r_code7_kohm / r_code4_kohm - 1) * 100
let range_high_pct = (r_code0_kohm / r_code4_kohm - 1) * 100
print r_code0_kohm r_code1_kohm r_code2_kohm r_code3_kohm r_code4_kohm r_code5_kohm r_code6_kohm r_code7_kohm
print step_min_pct step_max_pct range_low_pct range_high_pct
.endc
.end
