import argparse
import sys
from pathlib import Path

from .blocks import Reference, Stimulator
from .kit import KitError
from .layout import Canvas
from .primitives import BinaryArray, CapArray, DiffPair, GuardRing, Mirror, RatioMirror, Resistor, RuleError, Transistor

SOURCES = {
    GuardRing: "bazaarcells/primitives/guard_ring.py",
    Mirror: "bazaarcells/primitives/mirror.py",
    RatioMirror: "bazaarcells/primitives/mirror.py",
    DiffPair: "bazaarcells/primitives/diff_pair.py",
    BinaryArray: "bazaarcells/primitives/binary_array.py",
    CapArray: "bazaarcells/primitives/cap_array.py",
    Transistor: "bazaarcells/primitives/device.py",
    Resistor: "bazaarcells/primitives/resistor.py",
    Reference: "bazaarcells/blocks/reference.py",
    Stimulator: "bazaarcells/blocks/stimulator.py",
}

# the channel's ramp capacitor: sizing.ramp() gives 27 units of 10 um for 4 pF
RAMP = CapArray(groups=(27,), tops=("VC",), bottom="VSS", name="cap_ramp")

# the NMOS is the VG and trim switch, the PMOS the enable and ramp-source switch
DEVICES = (Transistor(kind="nmos", w=5, l=0.6, fingers=2), Transistor(kind="pmos", w=2, l=0.4, fingers=1))

# a tile of the reference's pair8 (160 fingers of 10 um by 0.5 um, body on its source), which eight of them make
ISOLATED = Transistor(kind="nmos", w=10, l=0.5, fingers=20, isolated=True)

# the reference's PMOS mirrors carry 400 nA, and the ratioed mirrors a unit of 200 nA
# for the bank's smallest users, each at an overdrive of about 0.3 V
MIRRORS = (
    RatioMirror(kind="pmos", w=2, l=10, units=(1, 1), name="mirror_pmos"),
    RatioMirror(kind="nmos", w=0.4, l=10, units=(1, 1, 4, 12), rows=2, name="mirror_nmos_bank"),
    RatioMirror(kind="pmos", w=1, l=10, units=(1, 1, 4, 12), rows=2, name="mirror_pmos_bank"),
)

SIGNED_OFF = (
    GuardRing(), Mirror(), *MIRRORS, DiffPair(), BinaryArray(), CapArray(gap=5.04), RAMP, *DEVICES, ISOLATED,
    Resistor(segments=2, ratio=4, bits=0, name="resistor_ratio"),
    Resistor(name="resistor_trim"),
    # the channel's blocks, each signed off in its own configuration
    Reference(),
)

# blocks that have a schematic and no layout yet: only their netlists are written
SCHEMATIC_ONLY = (Stimulator(),)

# non-default instances, signed off for drc and lvs in signoff/variants.toml
SMALL_RING = GuardRing(width=0.3, clearance=0.27)
VARIANTS = (
    GuardRing(width=0.3, clearance=0.27, name="guard_ring_smallest"),
    GuardRing(width=2.0, clearance=5.0, name="guard_ring_largest"),
    Mirror(w=0.3, l=0.45, units=2, gap=0.21, bus=0.61, ring=SMALL_RING, name="mirror_smallest"),
    Mirror(w=10, l=10, units=8, gap=5.0, bus=2.0, ring=GuardRing(width=2.0, clearance=5.0), name="mirror_largest"),
    # the size at which the ring's top contacts were once rounded away
    Mirror(w=2, l=1, units=2, ring=SMALL_RING, name="mirror_thin_ring"),
    # the nearest legal length to 0.453 um, which was once accepted off the grid
    Mirror(w=3, l=0.455, name="mirror_odd_length"),
    Mirror(w=0.5, l=2, units=6, gap=0.3, name="mirror_six_units"),
    # a ring width of an odd number of grid steps once put the tie's via column between grid points
    Mirror(ring=GuardRing(width=0.305), name="mirror_odd_ring"),
    RatioMirror(kind="nmos", w=0.3, l=0.45, units=(1, 1), ring=GuardRing(width=0.3, clearance=0.4),
                name="mirror_nmos_smallest"),
    RatioMirror(kind="pmos", w=0.3, l=0.4, units=(1, 1), ring=GuardRing(width=0.3, clearance=0.62),
                name="mirror_pmos_smallest"),
    RatioMirror(kind="nmos", w=10, l=10, units=(16, 4, 4, 4, 2, 2), fingers=4, rows=2,
                ring=GuardRing(width=2.0, clearance=5.0), name="mirror_nmos_largest"),
    RatioMirror(kind="pmos", w=10, l=10, units=(16, 4, 4, 4, 2, 2), fingers=4, rows=2,
                ring=GuardRing(width=2.0, clearance=5.0), name="mirror_pmos_largest"),
    # odd counts and odd fingers, so the orientations balance only across the two halves
    RatioMirror(kind="nmos", w=1, l=2, units=(3, 5, 1), fingers=3, rows=2, name="mirror_nmos_odd"),
    RatioMirror(kind="pmos", w=1.5, l=0.405, units=(1, 3), name="mirror_pmos_odd"),
    DiffPair(kind="nmos", name="diff_pair_nmos"),
    DiffPair(kind="pmos", w=0.3, l=0.4, units=2, fingers=1, ring=GuardRing(width=0.3, clearance=0.65),
             name="diff_pair_smallest"),
    DiffPair(kind="nmos", w=10, l=10, units=8, fingers=8, name="diff_pair_largest"),
    # so did a length of an odd number of grid steps to the gate's column of a single finger
    DiffPair(l=0.425, name="diff_pair_odd_length"),
    DiffPair(kind="nmos", l=0.455, name="diff_pair_nmos_odd_length"),
    BinaryArray(unit_fingers=2, cascode_fingers=2, cascode_units=4, tail_units=1, replica_fingers=1,
                name="binary_array_smallest"),
    BinaryArray(unit_fingers=24, cascode_fingers=24, cascode_units=24, tail_units=8, replica_fingers=24,
                pair=DiffPair(w=10, l=4, units=4, fingers=2), name="binary_array_largest"),
    CapArray(side=2.4, gap=1.76, groups=(1, 2), name="cap_array_smallest"),
    CapArray(side=72.975, gap=10.0, groups=(1, 2), name="cap_array_largest"),
    # three groups, one of them odd and larger than one unit
    CapArray(side=5.0, gap=5.04, groups=(2, 3, 6), name="cap_array_odd"),
    # no odd group, so the row has no centre unit
    CapArray(side=4.0, groups=(2, 4), bottom="VSS", name="cap_array_even"),
    # a side of an odd number of 5 nm steps, in one group of two rows
    CapArray(side=7.005, groups=(6,), tops=("TOP",), name="cap_array_single"),
    # one group of the least side, at which the ring's ties once stood closer than TM1.b
    CapArray(side=2.4, gap=1.76, groups=(2,), name="cap_array_single_smallest"),
    # a pitch, then a side and a gap, of an odd number of 5 nm steps: the lines, feeds, ties and
    # buses centred between grid points were once drawn a step narrow (TM1.a, TM1.b, TV2.d, TM2.a)
    CapArray(side=10.52, gap=7.855, groups=(2, 2, 14, 1, 2, 6, 2), name="cap_array_odd_pitch"),
    CapArray(side=5.415, gap=7.405, groups=(2, 2, 2, 4, 2, 16, 2, 2), name="cap_array_odd_side"),
    Transistor(kind="nmos", w=0.3, l=0.45, fingers=1, name="device_nmos_smallest"),
    Transistor(kind="pmos", w=0.3, l=0.4, fingers=1, name="device_pmos_smallest"),
    Transistor(kind="nmos", w=10, l=10, fingers=64, name="device_nmos_largest"),
    Transistor(kind="pmos", w=10, l=10, fingers=64, name="device_pmos_largest"),
    Transistor(kind="nmos", w=1, l=0.5, fingers=16, name="device_nmos_many_fingers"),
    Transistor(kind="pmos", w=1, l=0.4, fingers=16, name="device_pmos_many_fingers"),
    # odd numbers of 5 nm steps in the length with an odd finger count put the gate's column between grid points
    Transistor(kind="nmos", w=2, l=0.455, fingers=3, name="device_nmos_odd_length"),
    Transistor(kind="pmos", w=2, l=0.405, fingers=3, name="device_pmos_odd_length"),
    Transistor(kind="nmos", w=0.3, l=0.45, fingers=1, isolated=True, iso_tie=0.3, iso_space=0.39,
               name="device_nmos_isolated_smallest"),
    Transistor(kind="nmos", w=10, l=10, fingers=64, isolated=True, iso_tie=2.0, iso_space=4.0,
               name="device_nmos_isolated_largest"),
    # the NWell width set by the tie alone, and by the nBuLay's reach alone
    Transistor(kind="nmos", w=1, l=0.5, fingers=2, isolated=True, iso_tie=2.0, iso_space=0.39,
               name="device_nmos_isolated_wide_tie"),
    Transistor(kind="nmos", w=1, l=0.5, fingers=2, isolated=True, iso_tie=0.3, iso_space=4.0,
               name="device_nmos_isolated_far_well"),
    Resistor(w=0.5, l=0.5, segments=1, bits=0, space=0.18, ring=GuardRing(width=0.3, clearance=0.5),
             name="resistor_smallest"),
    Resistor(w=10, l=100, segments=2, bits=3, space=5.0, switch_w=10, switch_l=10,
             ring=GuardRing(width=2.0, clearance=5.0), name="resistor_largest"),
    Resistor(w=0.5, l=2, segments=64, bits=0, name="resistor_longest_string"),
    Resistor(l=10, segments=4, bits=0, name="resistor_no_switch"),
    Resistor(l=10, segments=4, bits=1, switch_w=0.3, switch_l=0.45, name="resistor_one_switch"),
    Resistor(l=10, segments=1, ratio=8, bits=0, name="resistor_ratio_largest"),
    Resistor(l=10, segments=2, ratio=3, bits=0, name="resistor_ratio_odd"),
)


def cells(variants=False):
    """Every instance to build, by cell name."""
    return {instance.name: instance for instance in (VARIANTS if variants else SIGNED_OFF + SCHEMATIC_ONLY)}


def header(instance):
    return (
        f"* generated by python -m bazaarcells.build from {SOURCES[type(instance)]}\n"
        "* edit the generator and rebuild, never this file\n"
    )


def build(names, gds_dir, netlist_dir, variants=False):
    table = cells(variants)
    unknown = [name for name in names if name not in table]
    if unknown:
        raise KeyError(f"no cell named {', '.join(unknown)}; cells are {', '.join(table)}")
    gds_dir.mkdir(parents=True, exist_ok=True)
    netlist_dir.mkdir(parents=True, exist_ok=True)
    for name in names:
        instance = table[name]
        netlist = netlist_dir / f"{name}.spice"
        if instance in SCHEMATIC_ONLY:
            netlist.write_text(header(instance) + instance.netlist())
            print(f"built {name}: {netlist} (no layout yet)")
            continue
        canvas = Canvas()
        cell = instance.draw(canvas)
        canvas.flatten(cell)
        canvas.write(cell, gds_dir / f"{name}.gds")
        netlist.write_text(header(instance) + instance.netlist())
        print(f"built {name}: {gds_dir / name}.gds, {netlist}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bazaarcells.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--variants", action="store_true", help="build the non-default instances instead")
    parser.add_argument("--gds", type=Path)
    parser.add_argument("--netlists", type=Path)
    args = parser.parse_args(argv)
    folder = "variants" if args.variants else ""
    gds = args.gds or Path("build/gds") / folder
    netlists = args.netlists or Path("cells") / folder
    try:
        build(args.cells or list(cells(args.variants)), gds, netlists, args.variants)
    except (KitError, RuleError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
