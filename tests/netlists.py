import re
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

Mos = namedtuple("Mos", "drain gate source body model w l fingers")


def subcircuits(text):
    """Each subcircuit of a netlist by name, as its ports and its element lines."""
    cells = {}
    for match in re.finditer(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends \1$", text, re.M | re.S):
        cells[match[1]] = (match[2].split(), match[3].strip().splitlines())
    return cells


def bench_parameter(name, parameter, vdd):
    """The value that a bench's own corner expression for a parameter picks at a supply."""
    text = (ROOT / "benches" / name).read_text()
    match = re.search(rf"\.param {parameter} = \{{vdd < ([\d.]+) \? ([\d.]+) : vdd > ([\d.]+) \? ([\d.]+) : ([\d.]+)\}}", text)
    assert match, f"{name} holds no {parameter} expression"
    low, slow, high, fast, typical = map(float, match.groups())
    return slow if vdd < low else fast if vdd > high else typical


def transistors(cell, text):
    """The MOS lines of one subcircuit by instance name, widths as the total over the fingers."""
    devices = {}
    for line in subcircuits(text)[cell][1]:
        words = line.split()
        if len(words) < 6 or words[5] not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            continue
        size = dict(word.split("=") for word in words[6:])
        devices[words[0]] = Mos(*words[1:6], float(size["w"].rstrip("u")), float(size["l"].rstrip("u")), int(size["ng"]))
    return devices
