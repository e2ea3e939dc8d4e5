cap array bench: group capacitances from the AC current, group 8 checked by a transient charge
* each copy drives one group, biased at half the supply, with the others and the bottom plate at ground
vg1 g1 0 dc {vdd / 2} ac 1
x1 g1 0 0 0 0 cap_array
vg2 g2 0 dc {vdd / 2} ac 1
x2 0 g2 0 0 0 cap_array
vg4 g4 0 dc {vdd / 2} ac 1
x4 0 0 g4 0 0 cap_array
vg8 g8 0 dc {vdd / 2} ac 1
x8 0 0 0 g8 0 cap_array
vramp vc 0 dc {vdd / 2} ac 1
xramp vc 0 cap_ramp
* the same group 8 charged by a 1 V ramp in 1 us
vq8 q8 0 dc 0 pwl(0 0 1u 1)
xq8 0 0 0 q8 0 cap_array
.control
ac lin 1 100k 100k
let omega = 2 * pi * 100k
let unit_ff = abs(imag(i(vg1))) / omega * 1e15
let group2_ff = abs(imag(i(vg2))) / omega * 1e15
let group4_ff = abs(imag(i(vg4))) / omega * 1e15
let group8_ff = abs(imag(i(vg8))) / omega * 1e15
let ramp_pf = abs(imag(i(vramp))) / omega * 1e12
let error2_pct = abs(group2_ff / (2 * unit_ff) - 1) * 100
let error4_pct = abs(group4_ff / (4 * unit_ff) - 1) * 100
let error8_pct = abs(group8_ff / (8 * unit_ff) - 1) * 100
let ratio_error_pct = error2_pct
if error4_pct > ratio_error_pct
  let ratio_error_pct = error4_pct
end
if error8_pct > ratio_error_pct
  let ratio_error_pct = error8_pct
end
print unit_ff group2_ff group4_ff group8_ff ramp_pf
print error2_pct error4_pct error8_pct ratio_error_pct
tran 5n 1.2u
meas tran charge8 integ i(vq8) from=0 to=1.2u
let group8_charge_ff = abs(charge8) * 1e15
let methods_pct = abs(group8_charge_ff / ac1.group8_ff - 1) * 100
print group8_charge_ff methods_pct
.endc
.end
