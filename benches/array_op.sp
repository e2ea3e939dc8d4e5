binary array operating point: gain-boost amplifier output and its margin, and the idle replica of the cascode gate
* the amplifier's output is read at code 15 with OUT at 0.3 V, where it drives the cascode gate highest,
* and its highest level with VSET raised to VDDH, which drives the output to its top
* the rise start lies the sizing code's PTAT ramp e-folds below rect at each corner (4.000 at tt,
* 3.276 at slow_hot and 4.970 at fast_cold); the locked corners differ in supply, which picks them
.param efolds = {vdd < 3.1 ? 3.276 : vdd > 3.5 ? 4.970 : 4.000}
vsup vdd 0 {vdd}
iref vdd vg 6.6667u
xref vg vg 0 0 sg13_hv_nmos w=160u l=0.5u ng=16
vset vset 0 0.2
ibias ibias 0 50n
vout out 0 0.3
vactive active 0 {vdd}
vc0 code0 0 {vdd}
vc1 code1 0 {vdd}
vc2 code2 0 {vdd}
vc3 code3 0 {vdd}
xdut out vg vset ibias code0 code1 code2 code3 active vdd 0 binary_array
* 1 TOhm from every node to ground gives node X a DC path while no leg conducts
.option rshunt=1e12
.csparam high={vdd}
.csparam start_current={6.6667u * exp(-efolds)}
.control
* figures are kept in one vector made before the first analysis, because each op starts a new plot
let kept = vector(10)

op
let kept[0] = v(xdut.vcg)
let kept[1] = v(xdut.x)
alter vset dc = $&high
op
let kept[2] = v(xdut.vcg)
alter vset dc = 0.2

* idle at the end of the prime, with VG at the rise start: the cascode gate on its replica, against
* the gate that code 15 and code 1 need there once ACTIVE is high
alter vout dc = $&high - 0.5
alter iref dc = $&start_current
alter vactive dc = 0
op
let kept[5] = v(xdut.vcg)
let kept[6] = v(xdut.xr)
alter vactive dc = $&high
op
let kept[7] = v(xdut.vcg)
let kept[8] = v(xdut.x)
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
op
let kept[9] = v(xdut.vcg)
alter vc1 dc = $&high
alter vc2 dc = $&high
alter vc3 dc = $&high
alter iref dc = 6.6667u
alter vout dc = 0.3

* the boost figures again at -40 C, which at slow_hot is ss, -40 C and 2.97 V
option temp=-40
op
let kept[3] = v(xdut.vcg)
alter vset dc = $&high
op
let kept[4] = v(xdut.vcg)
alter vset dc = 0.2

let boost_out_v = kept[0]
let boost_x_v = kept[1]
let boost_high_v = kept[2]
let boost_margin_v = kept[2] - kept[0]
let boost_cold_out_v = kept[3]
let boost_cold_high_v = kept[4]
let boost_cold_margin_v = kept[4] - kept[3]
let idle_gate_v = kept[5]
let idle_replica_source_v = kept[6]
let rise_start_gate_v = kept[7]
let rise_start_x_v = kept[8]
let idle_gate_above_start_mv = (kept[5] - kept[7]) * 1000
let idle_gate_above_code1_start_mv = (kept[5] - kept[9]) * 1000
print boost_out_v boost_x_v boost_high_v boost_margin_v
print boost_cold_out_v boost_cold_high_v boost_cold_margin_v
print idle_gate_v idle_replica_source_v rise_start_gate_v rise_start_x_v idle_gate_above_start_mv
print idle_gate_above_code1_start_mv
.endc
.end
