import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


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
