import subprocess
import sys

import pytest

from bazaarcells.build import main

from conftest import ROOT


def test_builds_side_by_side_all_finish(tmp_path):
    # the kit's PCell loader once shared one temporary file between processes
    runs = [
        subprocess.Popen(
            [sys.executable, "-m", "bazaarcells.build", "mirror", "--gds", str(tmp_path / f"gds{index}"),
             "--netlists", str(tmp_path / f"cells{index}")],
            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
        for index in range(4)
    ]
    for run in runs:
        output, _ = run.communicate(timeout=120)
        assert run.returncode == 0, output
    for index in range(4):
        assert (tmp_path / f"gds{index}" / "mirror.gds").stat().st_size > 1000


def test_unknown_cell_fails(tmp_path, capsys):
    assert main(["nocell", "--gds", str(tmp_path), "--netlists", str(tmp_path)]) == 1
    assert "nocell" in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert main(["mirror", "--gds", str(tmp_path), "--netlists", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err


def test_variants_hold_the_smallest_and_largest_legal_value_of_every_parameter(kit):
    from bazaarcells.build import VARIANTS
    from bazaarcells.primitives import GuardRing, Mirror
    from bazaarcells.primitives import guard_ring, mirror

    for instance in VARIANTS:
        instance.check(kit)
    mirrors = [instance for instance in VARIANTS if isinstance(instance, Mirror)]
    rings = [instance for instance in VARIANTS if isinstance(instance, GuardRing)]
    min_width, min_clearance = GuardRing().limits(kit)
    ranges = {
        "w": (0.3, 10.0), "l": (0.45, 10.0), "units": (2, mirror.MAX_UNITS),
        "gap": (kit.rule("Act_b"), mirror.MAX_GAP), "bus": (mirror.min_bus(kit), mirror.MAX_BUS),
    }
    for name, (low, high) in ranges.items():
        values = [getattr(instance, name) for instance in mirrors]
        assert min(values) == pytest.approx(low) and max(values) == pytest.approx(high), name
    for group in (rings, [instance.ring for instance in mirrors]):
        assert min(ring.width for ring in group) == pytest.approx(min_width)
        assert max(ring.width for ring in group) == pytest.approx(guard_ring.MAX_WIDTH)
        assert min(ring.clearance for ring in group) == pytest.approx(min_clearance)
        assert max(ring.clearance for ring in group) == pytest.approx(guard_ring.MAX_CLEARANCE)


def test_variants_configuration_lists_every_variant():
    import tomllib

    from bazaarcells.build import VARIANTS

    config = tomllib.loads((ROOT / "signoff" / "variants.toml").read_text())
    assert config["library"]["cells"] == [instance.name for instance in VARIANTS]
    assert len({instance.name for instance in VARIANTS}) == len(VARIANTS)


def test_variants_build_into_their_own_folders(tmp_path):
    gds, netlists = tmp_path / "gds", tmp_path / "cells"
    assert main(["--variants", "mirror_thin_ring", "--gds", str(gds), "--netlists", str(netlists)]) == 0
    assert (gds / "mirror_thin_ring.gds").is_file()
    assert ".subckt mirror_thin_ring IN OUT VSS" in (netlists / "mirror_thin_ring.spice").read_text()


def test_signed_off_cell_is_no_variant(tmp_path, capsys):
    assert main(["--variants", "mirror", "--gds", str(tmp_path), "--netlists", str(tmp_path)]) == 1
    assert "no cell named mirror" in capsys.readouterr().err


def test_every_mirror_variant_has_its_ratio_row_and_bench_instance():
    import tomllib

    from bazaarcells.build import VARIANTS
    from bazaarcells.primitives import Mirror

    config = tomllib.loads((ROOT / "signoff" / "variants.toml").read_text())
    rows = {row["cell"]: row for row in config["spec"] if not row.get("stretch")}
    deck = (ROOT / "benches" / "mirror_variants.sp").read_text().split()
    for instance in VARIANTS:
        if isinstance(instance, Mirror):
            assert rows[instance.name]["max"] == 1
            assert instance.name in deck


def test_every_drawn_cell_keeps_its_n_plus_within_lu_b_of_a_substrate_tie(kit):
    from bazaarcells.build import SIGNED_OFF, VARIANTS
    from bazaarcells.layout import Canvas

    from drawn import farthest_n_plus

    measured = set()
    for instance in SIGNED_OFF + VARIANTS:
        canvas = Canvas(kit)
        cell = instance.draw(canvas)
        canvas.flatten(cell)
        distance = farthest_n_plus(canvas, cell)
        assert distance is None or distance <= kit.rule("LU_b"), (instance.name, distance)
        if distance is not None:
            measured.add(instance.name)
    # PMOS-only cells and cap arrays draw no n+ outside an NWell
    assert {"binary_array", "binary_array_smallest", "binary_array_largest", "reference", "mirror",
            "device_nmos_isolated", "resistor_trim"} <= measured
