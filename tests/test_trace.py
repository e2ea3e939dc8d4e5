import subprocess
import sys

import pytest
from conftest import ROOT

from bazaarcells.checks.trace import CheckError, net_name, read_top


@pytest.mark.parametrize("module", ["cap_layout", "resistor_layout", "trace"])
def test_checks_load_without_the_command(module):
    # the cap and resistor checks take the tracer from its own module, so neither pulls in the dispatcher
    code = f"import sys, bazaarcells.checks.{module}; sys.exit('bazaarcells.checks.layout' in sys.modules)"
    assert subprocess.run([sys.executable, "-c", code], cwd=ROOT).returncode == 0


@pytest.mark.parametrize("layout, message", [("none.gds", "no layout"), ("resistor_garbled.stream", "cannot read")],
                         ids=["missing", "garbled"])
@pytest.mark.parametrize("option", ["--caps", "--resistor", "--ring-only", "--array"])
def test_command_reports_a_bad_layout_as_an_error(tmp_path, option, layout, message):
    # run as a script, so the checks' CheckError must be the one that the dispatcher catches
    path = ROOT / "tests" / "cases" / layout if message == "cannot read" else tmp_path / layout
    result = subprocess.run(
        [sys.executable, "-m", "bazaarcells.checks.layout", option, str(path)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 1, result.stderr
    assert "layout check ERROR" in result.stdout and message in result.stdout, result.stdout


def test_missing_and_garbled_layouts_are_errors(tmp_path):
    with pytest.raises(CheckError, match="no layout"):
        read_top(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02" + b"garbled" * 20)
    with pytest.raises(CheckError, match="cannot read"):
        read_top(garbled)


def test_untraced_net_is_named_by_a_question_mark():
    assert net_name(None) == "?"
