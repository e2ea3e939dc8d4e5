import json
import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

KITS = ("ihp-sg13g2",)
PCELL_LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"


class KitError(RuntimeError):
    pass


@dataclass
class Kit:
    name: str
    root: Path
    layers: dict = field(default_factory=dict)
    rules: dict = field(default_factory=dict)

    @property
    def klayout_dir(self):
        return self.root / "libs.tech" / "klayout"

    @property
    def ngspice_dir(self):
        return self.root / "libs.tech" / "ngspice"

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(f"layer {key} is not in the layer map of {self.name}")
        return self.layers[key]

    def rule(self, name):
        if name not in self.rules:
            raise KitError(f"rule {name} is not in the technology file of {self.name}")
        return float(self.rules[name])


def find_kit(name="ihp-sg13g2", pdk_root=None):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': bazaarcells draws for {', '.join(KITS)}")

    pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name} not found under PDK_ROOT ({pdk_root})")

    kit = Kit(name=name, root=root)
    layer_file = kit.klayout_dir / "tech" / "sg13g2.lyp"
    rule_file = kit.klayout_dir / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    deck_file = kit.klayout_dir / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    for path in (layer_file, rule_file, deck_file):
        if not path.is_file():
            raise KitError(f"kit {name} is incomplete: {path} is missing")
    kit.layers = read_layer_map(layer_file)
    # the DRC deck's own file adds the recommended rules (such as Mim_gR) that the PCells' file lacks
    kit.rules = {**read_rules(deck_file, "drc_rules"), **read_rules(rule_file)}
    return kit


def read_rules(path, key="techParams"):
    try:
        rules = json.loads(Path(path).read_text())[key]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise KitError(f"cannot read the rules of {path}: {error!r}") from None
    if not isinstance(rules, dict) or not rules:
        raise KitError(f"no rules could be read from {path}")
    return rules


def read_layer_map(path):
    text = Path(path).read_text()
    pattern = r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)"
    layers = {name: (int(layer), int(datatype)) for name, layer, datatype in re.findall(pattern, text)}
    if not layers:
        raise KitError(f"no layers could be read from {path}")
    return layers


_pcells_loaded = False


def load_pcells(kit):
    """Registers the kit's SG13_dev PCell library in klayout.db."""
    global _pcells_loaded
    import klayout.db as db

    if not _pcells_loaded:
        os.environ.setdefault("KLAYOUT_PATH", str(kit.klayout_dir))
        for folder in ("python", "python/pycell4klayout-api/source/python"):
            path = str(kit.klayout_dir / folder)
            if path not in sys.path:
                sys.path.insert(0, path)
        # the kit's loader writes each preprocessed module to one fixed name in the
        # temporary folder and deletes it after import, so builds running side by
        # side remove each other's files; give this process a folder of its own
        shared_tempdir = tempfile.tempdir
        private = tempfile.mkdtemp(prefix="bazaarcells-pcells-")
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        except Exception as error:
            raise KitError(f"the PCell library of {kit.name} cannot be loaded: {error!r}") from None
        finally:
            tempfile.tempdir = shared_tempdir
            shutil.rmtree(private, ignore_errors=True)

        _pcells_loaded = True
    if db.Library.library_by_name(PCELL_LIBRARY) is None:
        raise KitError(f"the PCell library {PCELL_LIBRARY} of {kit.name} did not register")
