stimulator operating point bench: the shared OTA, the buffers and the boost amplifiers at their levels and margins
vsup vddh 0 {vdd}
vout out 0 0.3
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
xiso xdut.xref.ptat vddh 0 isolbox w=45.14u l=59.98u
.nodeset v(xdut.xref.ctat)=0.45 v(xdut.xref.sense)=1.1

* until the ramp generator is built, VC is a bench source
vvc xdut.vc 0 0.5
* the set-point is raised to VDDH through rforce, which drives both amplifiers to their tops
vforce force 0 {vdd}
rforce force xdut.vset 1e15

* the rise start lies the sizing code's PTAT ramp e-folds of n UT below VGR
.param efolds = {vdd < 3.1 ? 3.276 : vdd > 3.5 ? 4.970 : 4.000}
.param slope = {vdd < 3.1 ? 0.042995 : vdd > 3.5 ? 0.027175 : 0.035289}
.csparam swing={efolds * slope}
.control
* figures are kept in one vector made before the first analysis, because each op starts a new plot
let kept = vector(24)
let pass = 0
let level = 0
let top = 0

* every figure at the corner's own temperature, then again at -40 C, which at slow_hot is
* ss, -40 C and 2.97 V
while pass < 2
  let base = pass * 12
  if pass = 1
    option temp=-40
  end

  * rect at code 15 with OUT at 0.3 V, where the gain-boost amplifier drives the cascode highest
  op
  let kept[base] = v(xdut.xarray.vcg)
  let kept[base + 1] = v(xdut.xrect.vcr)
  let kept[base + 2] = v(xdut.d)
  let kept[base + 3] = v(vddh) - v(xdut.d)
  let kept[base + 4] = v(xdut.vset)
  let level = v(xdut.vgr)

  * the OTA at the rect level, the highest that it follows, and at the rise start
  alter vvc dc = $&level
  op
  let kept[base + 5] = v(xdut.xota.gf)
  let level = level - $&swing
  alter vvc dc = $&level
  op
  let kept[base + 6] = v(xdut.vgf)
  let kept[base + 7] = v(xdut.xota.gf)

  * the OTA's top: the highest output at which VGF stays within 1 mV of VC
  dc vvc 0.3 2.5 0.01
  let error = v(xdut.vc) - v(xdut.vgf)
  meas dc top find v(xdut.xota.gf) when error = 1m cross = 1
  let kept[base + 8] = top

  * both boost amplifiers at their tops, with the set-point at VDDH
  alter vvc dc = 0.5
  alter rforce = 1
  op
  let kept[base + 9] = v(xdut.xarray.vcg)
  let kept[base + 10] = v(xdut.xrect.vcr)
  alter rforce = 1e15
  let pass = pass + 1
end

let boost_out_v = kept[0]
let replica_out_v = kept[1]
let d_v = kept[2]
let rect_headroom_v = kept[3]
let vset_v = kept[4]
let ota_out_v = kept[5]
let vgf_start_v = kept[6]
let ota_start_v = kept[7]
let ota_top_v = kept[8]
let ota_margin_v = kept[8] - kept[5]
let boost_high_v = kept[9]
let boost_margin_v = kept[9] - kept[0]
let replica_high_v = kept[10]
let replica_margin_v = kept[10] - kept[1]
let cold_boost_margin_v = kept[21] - kept[12]
let cold_replica_margin_v = kept[22] - kept[13]
let cold_rect_headroom_v = kept[15]
let cold_vset_v = kept[16]
let cold_ota_out_v = kept[17]
let cold_vgf_start_v = kept[18]
let cold_ota_top_v = kept[20]
let cold_ota_margin_v = kept[20] - kept[17]
print boost_out_v replica_out_v d_v rect_headroom_v vset_v ota_out_v vgf_start_v ota_start_v ota_top_v ota_margin_v
print boost_high_v boost_margin_v replica_high_v replica_margin_v
print cold_boost_margin_v cold_replica_margin_v cold_rect_headroom_v cold_vset_v cold_ota_out_v cold_vgf_start_v
print cold_ota_top_v cold_ota_margin_v
.endc
.end
