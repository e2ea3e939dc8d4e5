mirror variants bench: 1:1 ratio of every non-default mirror with both drains at the same voltage
vsup vdd 0 {vdd}
iin1 vdd in1 10u
x1 in1 out1 0 mirror_smallest
eout1 sense1 0 in1 0 1
vout1 sense1 out1 0
iin2 vdd in2 10u
x2 in2 out2 0 mirror_largest
eout2 sense2 0 in2 0 1
vout2 sense2 out2 0
iin3 vdd in3 10u
x3 in3 out3 0 mirror_thin_ring
eout3 sense3 0 in3 0 1
vout3 sense3 out3 0
iin4 vdd in4 10u
x4 in4 out4 0 mirror_odd_length
eout4 sense4 0 in4 0 1
vout4 sense4 out4 0
iin5 vdd in5 10u
x5 in5 out5 0 mirror_six_units
eout5 sense5 0 in5 0 1
vout5 sense5 out5 0
iin6 vdd in6 10u
x6 in6 out6 0 mirror_odd_ring
eout6 sense6 0 in6 0 1
vout6 sense6 out6 0
.control
op
let smallest_ratio_error_pct = abs(i(vout1) / 10u - 1) * 100
let largest_ratio_error_pct = abs(i(vout2) / 10u - 1) * 100
let thin_ring_ratio_error_pct = abs(i(vout3) / 10u - 1) * 100
let odd_length_ratio_error_pct = abs(i(vout4) / 10u - 1) * 100
let six_units_ratio_error_pct = abs(i(vout5) / 10u - 1) * 100
let odd_ring_ratio_error_pct = abs(i(vout6) / 10u - 1) * 100
print smallest_ratio_error_pct largest_ratio_error_pct thin_ring_ratio_error_pct odd_length_ratio_error_pct six_units_ratio_error_pct odd_ring_ratio_error_pct
.endc
.end
