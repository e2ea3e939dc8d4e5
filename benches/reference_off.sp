reference off bench: supply current with EN low, I_REF's node held at 1 V
vsup vddh 0 {vdd}
vout iref 0 1.0
xref vddh 0 0 0 0 vddh iref reference
.control
op
let off_current_na = -i(vsup) * 1e9
let off_iref_na = i(vout) * 1e9
print off_current_na off_iref_na
.endc
.end
