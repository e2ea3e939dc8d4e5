binary array edge bench: settling of the output current after ACTIVE rises, at codes 1 and 15
* VG is a buffered copy of a diode-connected unit leg at the rise-start current of the corner,
* whose e-folds below rect are those of the sizing code's PTAT ramp (4.000 at tt, 3.276 at
* slow_hot and 4.970 at fast_cold); the locked corners differ in supply, which picks them
.param efolds = {vdd < 3.1 ? 3.276 : vdd > 3.5 ? 4.970 : 4.000}
.param start = 5u
.param edge = 10n
.param kick = 1u
.param stop = 50u
.param b0 = 1
.param b1 = 0
.param b2 = 0
.param b3 = 0
vsup vdd 0 {vdd}
iref vdd ref {6.6667u * exp(-efolds)}
xref ref ref 0 0 sg13_hv_nmos w=160u l=0.5u ng=16
evg vg 0 ref 0 1
vset vset 0 0.2
ibias ibias 0 50n
rload vdd load 1k
vmeas load out 0

* ACTIVE rises at start, and every leg is on for the first microsecond, as the sequencer drives it,
* so that more than the code 1 current pulls X down from its idle level
vactive active 0 pwl(0 0 {start} 0 {start + edge} {vdd})
vc0 code0 0 pwl(0 {vdd * b0} {start} {vdd * b0} {start + edge} {vdd} {start + kick} {vdd} {start + kick + edge} {vdd * b0})
vc1 code1 0 pwl(0 {vdd * b1} {start} {vdd * b1} {start + edge} {vdd} {start + kick} {vdd} {start + kick + edge} {vdd * b1})
vc2 code2 0 pwl(0 {vdd * b2} {start} {vdd * b2} {start + edge} {vdd} {start + kick} {vdd} {start + kick + edge} {vdd * b2})
vc3 code3 0 pwl(0 {vdd * b3} {start} {vdd * b3} {start + edge} {vdd} {start + kick} {vdd} {start + kick + edge} {vdd * b3})
xdut out vg vset ibias code0 code1 code2 code3 active vdd 0 binary_array

* 1 TOhm from every node to ground gives node X a DC path in idle, where no leg conducts
.option rshunt=1e12
* gear integration, because the trapezoidal rule left a creep of over 1% in the code 1 current
* that the operating point does not have
.option method=gear
.csparam start = {start}
.csparam stop = {stop}
.csparam late = {stop - 10u}
.csparam before = {start - 0.1u}
.csparam after = {start + 1u}
.control
let kept = vector(8)
let index = 0
while index < 2
  tran 20n $&stop 0 0.1u
  let iout = i(vmeas)
  let last = length(iout) - 1
  let final = iout[last]
  let error = abs(iout / final - 1)
  meas tran crossing when error=0.01 cross=LAST
  * the end value is the settled one only if the current was within 0.5% of it 10 us earlier;
  * otherwise the whole window is reported, which is longer than any limit
  meas tran earlier find iout at=$&late
  if abs(earlier / final - 1) > 0.005
    let crossing = $&stop
  end
  let kept[3 * index] = (crossing - $&start) * 1e6
  let kept[3 * index + 1] = final * 1e6
  let kept[3 * index + 2] = maximum(iout) / final
  * node X in idle, and its highest level in the first microsecond after ACTIVE rises
  meas tran idle find v(xdut.x) at=$&before
  meas tran highest max v(xdut.x) from=$&before to=$&after
  let kept[6] = idle
  let kept[7] = highest - idle
  alterparam b1 = 1
  alterparam b2 = 1
  alterparam b3 = 1
  reset
  let index = index + 1
end
let settle_code1_us = kept[0]
let settled_code1_ua = kept[1]
let peak_code1_ratio = kept[2]
let settle_code15_us = kept[3]
let settled_code15_ua = kept[4]
let peak_code15_ratio = kept[5]
print settle_code1_us settled_code1_ua peak_code1_ratio
print settle_code15_us settled_code15_ua peak_code15_ratio
let idle_x_v = kept[6]
let turn_on_x_step_v = kept[7]
print idle_x_v turn_on_x_step_v
.endc
.end
