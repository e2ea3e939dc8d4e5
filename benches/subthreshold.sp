subthreshold bench: gate, drain and source sweeps of one hv NMOS finger, and fingers of other widths
.include corner.inc
.include bias.inc
.include fingers.inc
vg g 0 {gate}
vs s 0 0
es x 0 s 0 1
vd d x 0.2
xm d g s 0 sg13_hv_nmos w={width} l={length} ng=1
.control
dc vg 0 1.2 0.002
wrdata gate.txt -i(vd)
dc vd 0.005 0.8 0.005
wrdata drain.txt -i(vd)
dc vs 0 0.1 0.002
wrdata source.txt -i(vd)
op
print all
.endc
.end
