stimulator compliance bench: the code 15 rectangular current while OUT sweeps 0.3 V to 2.8 V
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
vc0 code0 0 {vdd}
vc1 code1 0 {vdd}
vc2 code2 0 {vdd}
vc3 code3 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 {vdd}
xdut vddh 0 out en active prime_track prime_discharge arm phi_rise phi_rect phi_fall code0 code1 code2 code3 trim0 trim1 trim2 stimulator
* the ramp capacitor tracks VGR in rect: until the ramp generator is built, VC copies VGR
evc xdut.vc 0 xdut.vgr 0 1
xiso xdut.xref.ptat vddh 0 isolbox w=45.14u l=59.98u
.nodeset v(xdut.xref.ctat)=0.45 v(xdut.xref.sense)=1.1
.control
dc vout 0.3 2.8 0.05
let current = -i(vout)
let largest = vecmax(current)
let smallest = vecmin(current)
let drift_pct = (largest - smallest) / mean(current) * 100
let low_end_ua = current[0] * 1e6
let high_end_ua = current[length(current) - 1] * 1e6
print drift_pct low_end_ua high_end_ua
.endc
.end
