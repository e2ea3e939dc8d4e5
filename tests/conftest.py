import os
import shutil
import subprocess
from pathlib import Path

import pytest

from bazaarcells.kit import find_kit
from bazaarcells.layout import Canvas

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def kit():
    return find_kit()


@pytest.fixture
def canvas(kit):
    return Canvas(kit)


@pytest.fixture
def write_cell(tmp_path):
    """Draws a cell with a fresh canvas, flattens it and writes tmp_path/NAME.gds."""

    def write(draw, name=None):
        canvas = Canvas()
        cell = draw(canvas)
        canvas.flatten(cell)
        path = tmp_path / f"{name or cell.name}.gds"
        canvas.write(cell, path)
        return path

    return write


def run_ngspice(deck_text, folder):
    """Runs one ngspice deck with the kit's models and returns its output."""
    kit = find_kit()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.ngspice_dir / ".spiceinit", folder / ".spiceinit")
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, env=environment,
        capture_output=True, text=True, timeout=300,
    )
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
    return result.stdout


def figures(output):
    values = {}
    for line in output.splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            name, value = parts[0].strip(), parts[1].strip()
            try:
                values[name] = float(value)
            except ValueError:
                continue
    return values
