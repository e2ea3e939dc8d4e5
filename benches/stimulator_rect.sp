stimulator rect bench: the rectangular current at codes 0 to 15, DNL, monotonicity and full scale, with OUT at VDDH - 0.5 V
vsup vddh 0 {vdd}
vout out 0 {vdd - 0.5}
ven en 0 {vdd}
vactive active 0 {vdd}
vrect phi_rect 0 {vdd}
vtrack prime_track 0 0
vdischarge prime_discharge 0 0
varm arm 0 0
vrise phi_rise 0 0
vfall phi_fall 0 0
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 {vdd}
xdut vddh 0 out en active prime_track prime_discharge arm phi_rise phi_rect phi_fall code0 code1 code2 code3 trim0 trim1 trim2 stimulator
* the ramp capacitor tracks VGR in rect: until the ramp generator is built, VC copies VGR
evc xdut.vc 0 xdut.vgr 0 1
xiso xdut.xref.ptat vddh 0 isolbox w=45.14u l=59.98u
.nodeset v(xdut.xref.ctat)=0.45 v(xdut.xref.sense)=1.1
.csparam high={vdd}
.control
let current = vector(16)
let code = 0
while code < 16
  if code % 2 = 1
    alter vc0 dc = $&high
  else
    alter vc0 dc = 0
  end
  if floor(code / 2) % 2 = 1
    alter vc1 dc = $&high
  else
    alter vc1 dc = 0
  end
  if floor(code / 4) % 2 = 1
    alter vc2 dc = $&high
  else
    alter vc2 dc = 0
  end
  if floor(code / 8) % 2 = 1
    alter vc3 dc = $&high
  else
    alter vc3 dc = 0
  end
  op
  let current[code] = -i(vout)
  let code = code + 1
end

let lsb = (current[15] - current[0]) / 15
let steps = vector(15)
let index = 0
while index < 15
  let steps[index] = (current[index + 1] - current[index]) / lsb - 1
  let index = index + 1
end
let dnl_abs_max_lsb = vecmax(abs(steps))
let monotonic = 1
if vecmin(steps) <= -1
  let monotonic = 0
end
let full_scale_ua = current[15] * 1e6
let zero_na = current[0] * 1e9
let lsb_na = lsb * 1e9
let dnl_min_lsb = vecmin(steps)
let dnl_max_lsb = vecmax(steps)
print dnl_abs_max_lsb monotonic full_scale_ua
print zero_na lsb_na dnl_min_lsb dnl_max_lsb
.endc
.end
