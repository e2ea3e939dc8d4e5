from ..layout import RuleError
from .binary_array import BinaryArray
from .device import Transistor
from .diff_pair import DiffPair
from .guard_ring import GuardRing
from .mirror import Mirror

__all__ = ["BinaryArray", "DiffPair", "GuardRing", "Mirror", "RuleError", "Transistor"]
