binary array bench: DNL and monotonicity over codes 0 to 15, and drift of the code 15 current over OUT
* the legs' gates come from a diode-connected unit leg at the unit current, as the rect loop sets them
vsup vdd 0 {vdd}
iref vdd vg 6.6667u
xref vg vg 0 0 sg13_hv_nmos w=160u l=0.5u ng=16
vset vset 0 0.2
ibias ibias 0 50n
vout out 0 {vdd - 0.5}
vactive active 0 {vdd}
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
xdut out vg vset ibias code0 code1 code2 code3 active vdd 0 binary_array
* 1 TOhm from every node to ground gives node X a DC path at code 0, where no leg conducts
.option rshunt=1e12
.csparam high={vdd}
.control
let current = vector(16)
let code = 0
while code < 16
  alter vc0 dc = $&high * (code % 2)
  alter vc1 dc = $&high * (floor(code / 2) % 2)
  alter vc2 dc = $&high * (floor(code / 4) % 2)
  alter vc3 dc = $&high * (floor(code / 8) % 2)
  op
  let current[code] = -i(vout)
  let code = code + 1
end

let lsb = current[15] / 15
let dnl = vector(15)
let monotonic = 1
let step = 1
while step < 16
  let dnl[step - 1] = (current[step] - current[step - 1]) / lsb - 1
  if current[step] <= current[step - 1]
    let monotonic = 0
  end
  let step = step + 1
end
let dnl_abs_max_lsb = maximum(abs(dnl))
let full_scale_ua = current[15] * 1e6
let lsb_ua = lsb * 1e6
print full_scale_ua lsb_ua dnl_abs_max_lsb monotonic

* code 15 with OUT swept over the compliance range
dc vout 0.3 2.8 0.02
let iout = -i(vout)
let drift_pct = (maximum(iout) - minimum(iout)) / mean(iout) * 100
let drift_low_ua = iout[0] * 1e6
print drift_pct drift_low_ua
.endc
.end
