import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from bazaarcells.kit import find_kit

TIME_LIMIT = 300


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def lines(self):
        """The model, temperature and supply lines that a bench includes as corner.inc."""
        return "\n".join([
            f"* corner {self.name}",
            f".lib cornerMOShv.lib mos_{self.process}",
            f".lib cornerCAP.lib cap_{self.cap}",
            f".lib cornerRES.lib res_{self.res}",
            # the diodes have no skewed sections: the kit's isolbox takes tt there
            f".lib cornerDIO.lib dio_{self.process if self.process in ('ss', 'ff') else 'tt'}",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
            "",
        ])


def run(deck_text, folder, corner=None, timeout=TIME_LIMIT):
    """Runs one ngspice deck in batch mode with the kit's models and returns its output.

    With a corner, the corner's lines are written beside the deck as corner.inc.
    """
    kit = find_kit()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice sets its OpenMP threads from num_threads, 2 unless set, and not from
    # OMP_NUM_THREADS, so the copy holds every run to one thread
    init = (kit.ngspice_dir / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    if corner is not None:
        (folder / "corner.inc").write_text(corner.lines())
    deck = folder / "deck.sp"
    deck.write_text(deck_text)

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, env=environment,
            capture_output=True, text=True, timeout=timeout,
        )
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s in {folder}") from None

    (folder / "deck.log").write_text(result.stdout + result.stderr)
    # ngspice can exit 0 after an error in its control section; a figure such
    # as error_pct printed by the bench is no error
    failed = [line for line in result.stdout.splitlines() + result.stderr.splitlines()
              if re.match(r"\s*error\b", line, re.IGNORECASE) or "simulation interrupted" in line.lower()]
    if result.returncode != 0 or failed:
        raise SpiceError(f"ngspice failed in {folder}:\n" + "\n".join(failed or result.stderr.splitlines()[-20:]))
    return result.stdout


def figures(output):
    """Reads the 'name = number' lines that a bench prints."""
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
