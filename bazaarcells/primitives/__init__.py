from ..layout import RuleError
from .binary_array import BinaryArray
from .cap_array import CapArray
from .device import Transistor
from .diff_pair import DiffPair
from .guard_ring import GuardRing
from .mirror import Mirror, RatioMirror
from .resistor import Resistor

__all__ = ["BinaryArray", "CapArray", "DiffPair", "GuardRing", "Mirror", "RatioMirror", "Resistor", "RuleError", "Transistor"]
