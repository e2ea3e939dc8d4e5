# bazaarcells

bazaarcells is a Python library of layout primitives for the 3.3 V devices of
IHP SG13G2 (sg13_hv_nmos, sg13_hv_pmos, cap_cmim and rppd), and of the blocks
built from them. Each primitive is drawn with klayout.db and the kit's SG13_dev
PCells, and the same parameters write its SPICE subcircuit, so the layout and
the schematic come from one source. The first block is one monophasic channel
of the low-power multi-waveform current stimulator of "Design Trade-offs for
Neural Stimulators optimization", Section II-B.

## Set-up

The kit must be installed under `PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), and
ngspice, Magic, Netgen and `signoff` must be on the path. Two commands, run
from the project's root, set up and check everything:

    make          # installs the package with klayout, psutil and pytest in .venv when they are missing, draws every layout (build/gds), writes every netlist (cells/) and the sizing table (bazaarcells/data/)
    make check    # runs the tests, the layout check, the sizing checks and signoff run on each configuration, then prints signoff/pending

`make` creates a virtual environment in `.venv` from the `python3` it finds on
the path (or `PYTHON`) and installs the package there, editable, with its
dependencies. psutil is among them because the kit's PCell library imports it.
Every target runs `.venv/bin/python`, and the commands below that start with
`python3` are meant with that interpreter too (or after
`. .venv/bin/activate`). Each clone has its own environment, so a second clone
never changes which tree another interpreter imports bazaarcells from.

`.ci/run` runs the same two commands on a fresh machine, after installing the
system packages that make itself needs, and then runs `make` once more in a
fresh clone with `/usr/bin` first on the path.

## Sign-off

Sign-off is the `signoff` command, a tool that the project needs and does not
contain. `make check` runs `signoff run` on `signoff/primitives.toml` and
`signoff/stimulator.toml`, which include the locked specification
(`signoff/*.limits.toml`), on `signoff/variants.toml`, which signs off the
non-default instances of every primitive, and on `signoff/reference.toml`,
which holds the reference block to its own rows from the architecture's
budgets. A cell is signed off only when the last line of its
run is `SIGNOFF PASS`. Every row, cell, fault and view that is not met yet
stands in `signoff/pending` with its reason.

## Cells

| cell | source | status |
| --- | --- | --- |
| guard_ring | `bazaarcells/primitives/guard_ring.py` | DRC, LVS and extraction pass |
| mirror, mirror_pmos, mirror_nmos_bank, mirror_pmos_bank | `bazaarcells/primitives/mirror.py` | DRC, LVS and extraction pass, mirror_ratio, mirror_sigma, mirror_pmos_ratio, mirror_pmos_sigma (0.861% against 1%), mirror_nmos_bank_ratio and mirror_pmos_bank_ratio met |
| diff_pair | `bazaarcells/primitives/diff_pair.py` | DRC, LVS and extraction pass, diff_pair_offset met |
| binary_array | `bazaarcells/primitives/binary_array.py` | DRC, LVS and extraction pass, array_dnl, array_monotonic, array_compliance, array_settle_code1 (12.1 us at fast_cold against 16 us) and array_settle_code15 met at the PTAT ramp's rise start, 76% over its area budget (`signoff run signoff/primitives.toml`, 2026-12-25) |
| cap_array, cap_ramp | `bazaarcells/primitives/cap_array.py` | DRC, LVS and extraction pass, cap_ratio met (0.090% at worst), the ramp capacitor 6995 um2; arrays over the kit's MIM.gR area (174,800 um2 with dummies) are refused, and every shape is placed from a grid-snapped edge, so odd 5 nm sides and gaps draw clean |
| device, device_nmos_isolated | `bazaarcells/primitives/device.py`, `bazaarcells/primitives/isolation.py` | DRC, LVS and extraction pass for device_nmos, device_pmos and device_nmos_isolated (an hv NMOS in an isolated p-well), device_nmos_off and device_nmos_isolated_body met |
| resistor_ratio, resistor_trim | `bazaarcells/primitives/resistor.py` | DRC, LVS and extraction pass, resistor_ratio, trim_step_min and trim_step_max met |
| variants | `bazaarcells/build.py` (`VARIANTS`) | smallest and largest legal values of every parameter, and sizes that once drew wrong or not at all: DRC and LVS pass, and the mirror ratio |
| reference | `bazaarcells/blocks/reference.py`, `bazaarcells/blocks/assembly.py` | the PTAT plus CTAT reference with trim, start-up, enable, the mirror bank and a PTAT-only output for the ramp, a start-up that re-arms, drawn from the primitives' rows, the isolated pair and the resistor primitive; DRC, LVS and extraction pass, and every row of `signoff/reference.toml` is met on the extracted netlist; 30,708 um2 against its 4,500 um2 share (stretch row) |
| stimulator | `bazaarcells/blocks/stimulator.py`, `bazaarcells/blocks/rect_loop.py`, `bazaarcells/blocks/ota.py` | schematic only, with the reference, the binary array, the rect loop, the shared OTA and the VG selector; full_scale and loop_margin fail on the schematic because the replica boost loop oscillates, and the other figures are operating points: dnl, monotonic, compliance, static_power_typical (12.726 uW) and static_power pass at the three corners, the code 15 current is 95.40 to 105.13 uA, the least margin of the other loops is 52.66 deg at fast_cold, full_scale_sigma is 2.00% over 40 samples at tt, and the channel's margin rows pass as stretch rows (`signoff run signoff/stimulator.toml`, schematic, 2026-12-23); the layout, the ramp generator and the pulse bench are open, so exponential, charge and the pulse's stretch rows are not measured |

Datasheets are in `doc/datasheets/`, and the figures of the latest run are in
`build/signoff/NAME/spec/table.md` after `make check`. The review of the
architecture is in `doc/design_review.rst`.

## Own checks

`python3 -m bazaarcells.checks.layout FILE.gds` checks a built layout for a
closed p+ guard ring with contacts on every side around every NMOS, a closed n+
tie ring in NWell around every PMOS, dummies at both ends of every device row,
a common centroid of the matched devices and equal numbers of both source-drain
orientations in each matched group. With `--array` it finds the legs of a
binary array by connectivity and checks their 1:2:4:8 gate areas, common
centroid, orientations and row-end dummies, and ignores the other devices.
It runs on every mirror, guard ring, diff pair and binary array, variants
included, and with `--ring-only` on every device, in `make check`, and is the
check behind the `guard_ring_removed` fault, which extraction cannot see.
On an isolated device it also checks that every NMOS over nBuLay lies in the
hole of a closed NWell ring and that nBuLay fills that hole. Neither the kit's
DRC deck nor LVS judges this: an NWell ring opened on one side, with its tie cut
back cleanly, passed both in a scratch run. It is the check behind the
`isolation_ring_opened` fault.
With `--caps` it checks a cap_cmim array instead: units of one size on a full
grid, dummies (both plates on one net) all around it, every group's centroid at
the array's centre and every labelled top net reaching a unit. With
`--resistor` it finds the rppd segments and their strings and checks a dummy
segment at each end of every row on a net that no string reaches, no segment
shorted end to end inside a row, one segment size per row and a common
centroid of the strings that share a row. Both run on every cap array and
resistor, variants included, in `make check`.

The generators share a row placer (`bazaarcells/primitives/rows.py`): devices
in rows with a dummy at each end (the lone device's row has none), source and
drain nets on Metal2 tracks over each row, gate nets on tracks below it, a p+
tap strip under every NMOS row (and over the top one where its tallest device
reaches more than 20 um above its own strip), and a Metal3 trunk over the rows
for every net that leaves one. It refuses a block with any part of an NMOS's
n+ farther than 20 um from a substrate tie, measured straight across (LU.b), or
any PMOS p+ outside the n+ ties grown by 20 um with square corners, as the
kit's deck grows them (LU.a).

## Sizing

`bazaarcells.sizing` sizes the channel from the laws of the paper's Section
II-B (subthreshold current, ramp and charge) with a fit of sg13_hv_nmos at
every corner. `python3 -m bazaarcells.fit` runs `benches/subthreshold.sp` and
writes the committed table `bazaarcells/data/sg13g2_hv.toml`, which `make`
rewrites and CI holds equal to the committed copy. The ramp current is a copy
of the reference's PTAT branch, set for 4.0 e-folds of swing at tt, and
`python3 -m bazaarcells.sizing` prints its e-folds at the locked corners and at
the crossings of resistor and MOS corners. `make check-sizing` prints that
table and runs two checks against ngspice: the charge of one pulse of the code
15 legs against the pulse charge law (within 5%) and the stack-to-leg ratio of
the rect loop's reference stack, set for I_LSB / I_REF = 16.67, against the
sizing code (within 1%). The laws, the fit and the figures are in
`doc/sizing.rst`.

`python3 -m bazaarcells.checks.edge --netlist FILE` runs the binary array's
edge bench on a netlist of the array (for example the extracted one that a
signoff run leaves in `build/signoff/primitives/spec/array_edge/tt/cells.spice`)
at the crossings and at fast_cold with the ramp current three sigma high. It is
run outside CI, and its figures are in the binary array's datasheet.

## Layout

| path | content |
| --- | --- |
| `bazaarcells/` | the package: `kit.py`, `layout.py`, `sizing.py`, `fit.py`, `spice.py`, `waveform.py`, `primitives/`, `blocks/`, `checks/`, `build.py`, and `data/` with the generated sizing table |
| `cells/` | generated netlists, committed (`cells/variants/` for the non-default instances) |
| `benches/` | ngspice testbenches that `signoff` runs, and those of the fit and the sizing checks |
| `signoff/` | configurations, the locked limits and the pending list |
| `doc/` | datasheets, the sizing report and the design review |
| `tests/` | pytest tests, `cases/` with the inputs they read, and `faults/` with the patches that plant deliberate test bugs |
