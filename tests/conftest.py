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

