from pathlib import Path

import klayout.db as db

from ..kit import KitError, find_kit

# gates or segments of one row share a y centre, and rows lie at least a gate width (0.3 um) apart
ROW_TOLERANCE = 0.1


class CheckError(RuntimeError):
    pass


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def net_name(net):
    if net is None:
        return "?"
    return net.name or f"net{net.cluster_id}"


class Tracer:
    """The connectivity of a layout's top cell, with the kit's layers taken by name."""

    def __init__(self, path, kit=None):
        self.kit = kit or find_kit()
        self.layout, self.top = read_top(path)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))

    def layer(self, name, purpose="drawing"):
        number, datatype = self.kit.layer(name, purpose)
        return self.l2n.make_layer(self.layout.layer(number, datatype), f"{name}.{purpose}")

    def text(self, name):
        number, datatype = self.kit.layer(name, "text")
        return self.l2n.make_text_layer(self.layout.layer(number, datatype), f"{name}.text")

    def metal_stack(self):
        """Metal1 to Metal4, joined through Via1 to Via3 and to their labels; blocks route on Metal4."""
        names = ("Metal1", "Metal2", "Metal3", "Metal4")
        metals = [self.layer(name) for name in names]
        vias = [self.layer(name) for name in ("Via1", "Via2", "Via3")]
        for metal, name in zip(metals, names):
            self.l2n.connect(metal)
            self.l2n.connect(metal, self.text(name))
        for lower, cut, upper in zip(metals, vias, metals[1:]):
            self.l2n.connect(lower, cut)
            self.l2n.connect(cut, upper)
        return metals


def run_checks(paths, check, summary):
    """Runs one check on each layout and prints its summary, problems and verdict; 1 when any fails or can't run."""
    failed = False
    for path in paths:
        try:
            report = check(path)
        except (CheckError, KitError) as error:
            print(f"layout check ERROR {path}: {error}")
            failed = True
            continue
        print(summary(report))
        for problem in report.problems:
            print(f"  {problem}")
        print(f"layout check {'PASS' if report.passed else 'FAIL'} {report.cell}")
        failed = failed or not report.passed
    return 1 if failed else 0
