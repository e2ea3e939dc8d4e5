stimulator loop bench: phase margins of the rect loop, the OTA follower loop and the gain-boost loop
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
xiso xdut.xref.ptat vddh 0 isolbox w=45.14u l=59.98u
.nodeset v(xdut.xref.ctat)=0.45 v(xdut.xref.sense)=1.1

* until the ramp generator is built, VC is a bench source and the ramp capacitor (27 units of
* 10 um by 10 um) is a cmim of their area on VGR, where it sits in rect and in the prime's tracking
vvc xdut.vc 0 dc 0.5 ac 0
xramp xdut.vgr 0 cap_cmim w=51.96u l=51.96u

* the rect loop's return ratio is Z0 / Z - 1 at D (Blackman): Z with the loop closed and Z0
* with VGR, the stack's gate, held by chold, which leaves D's own load as it is but for the
* buffer's gate-source capacitance
iinj 0 xdut.d dc 0 ac 0
chold xdut.vgr 0 1e-18
* the OTA follower and the gain-boost amplifier compare their input with the node that they
* return, so T = H / (1 - H) with H from VC to VGF and from VSET to the amplifier's sense input
iset 0 xdut.vset dc 0 ac 0

.param efolds = {vdd < 3.1 ? 3.276 : vdd > 3.5 ? 4.970 : 4.000}
.param slope = {vdd < 3.1 ? 0.042995 : vdd > 3.5 ? 0.027175 : 0.035289}
.csparam high={vdd}
.csparam swing={efolds * slope}
.control
* cases: loop (0 rect, 1 OTA follower, 2 gain boost), code, VC at the rise start (1) or at VGR (0), OUT
compose kinds values 0 0 1 1 1 1 2 2 2 2 2 2 2 2
compose codes values 0 15 0 0 15 15 1 1 1 1 15 15 15 15
compose starts values 0 0 1 0 1 0 1 1 0 0 1 1 0 0
compose outs values 0 0 0 0 0 0 1 2 1 2 1 2 1 2
let margins = vector(14)
let crossings = vector(14)
let kept = vector(2)
* scalars made here, before the first analysis, live in the const plot and keep their values
let case = 0
let code = 0
let level = 0

* the rect level, at code 15 in rect
alter vc0 dc = $&high
alter vc1 dc = $&high
alter vc2 dc = $&high
alter vc3 dc = $&high
op
let kept[0] = v(xdut.vgr)

while case < 14
  let code = codes[case]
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
  let level = kept[0] - starts[case] * $&swing
  alter vvc dc = $&level
  if outs[case] = 1
    alter vout dc = 0.3
  end
  if outs[case] = 2
    alter vout dc = 2.8
  end
  if outs[case] = 0
    alter vout dc = $&high - 0.5
  end
  if kinds[case] = 0
    alter vrect dc = $&high
    alter vrise dc = 0
  else
    alter vrect dc = 0
    alter vrise dc = $&high
  end

  if kinds[case] = 0
    alter iinj acmag = 1
    ac dec 20 100 100meg
    let closed = v(xdut.d)
    set closedplot = $curplot
    alter chold = 1
    ac dec 20 100 100meg
    let ratio = v(xdut.d) / {$closedplot}.closed
    alter chold = 1e-18
    alter iinj acmag = 0
  end
  if kinds[case] = 1
    alter vvc acmag = 1
    ac dec 20 100 100meg
    let ratio = v(xdut.vgf) / v(xdut.vc)
    alter vvc acmag = 0
  end
  if kinds[case] = 2
    alter iset acmag = 1
    ac dec 20 100 100meg
    let ratio = v(xdut.xarray.sense) / v(xdut.vset)
    alter iset acmag = 0
  end
  if kinds[case] = 0
    let loop = ratio - 1
  else
    let loop = ratio / (1 - ratio)
  end
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac crossing when loop_db = 0 fall = 1
  meas ac phase find loop_deg when loop_db = 0 fall = 1
  let margins[case] = 180 + phase
  let crossings[case] = crossing
  let case = case + 1
end

let phase_margin_deg = vecmin(margins)
let rect_margin_deg = vecmin(margins[0, 1])
let ota_margin_deg = vecmin(margins[2, 5])
let boost_margin_deg = vecmin(margins[6, 13])
let rect_code15_deg = margins[1]
let rect_code15_khz = crossings[1] / 1000
print phase_margin_deg rect_margin_deg ota_margin_deg boost_margin_deg rect_code15_deg rect_code15_khz
print margins crossings
.endc
.end
