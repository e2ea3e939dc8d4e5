stimulator power bench: supply power in idle at code 0 with EN high and the shared OTA on
vsup vddh 0 {vdd}
vout out 0 {vdd - 0.5}
ven en 0 {vdd}
vactive active 0 0
vrect phi_rect 0 0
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
* in idle the ramp capacitor holds the rise start, the sizing code's PTAT ramp e-folds of n UT
* below VGR (4.000 at tt, 3.276 at slow_hot and 4.970 at fast_cold); until the ramp generator
* is built, VC is set there
.param efolds = {vdd < 3.1 ? 3.276 : vdd > 3.5 ? 4.970 : 4.000}
.param slope = {vdd < 3.1 ? 0.042995 : vdd > 3.5 ? 0.027175 : 0.035289}
bvc xdut.vc 0 v = v(xdut.vgr) - {efolds * slope}
xiso xdut.xref.ptat vddh 0 isolbox w=45.14u l=59.98u
.nodeset v(xdut.xref.ctat)=0.45 v(xdut.xref.sense)=1.1
.control
op
let static_uw = -i(vsup) * v(vddh) * 1e6
let supply_ua = -i(vsup) * 1e6
let vg_idle_v = v(xdut.vg)
print static_uw supply_ua vg_idle_v
.endc
.end
