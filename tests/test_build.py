import subprocess
import sys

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
