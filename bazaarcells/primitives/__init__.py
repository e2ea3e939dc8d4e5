from ..layout import RuleError
from .binary_array import BinaryArray
from .diff_pair import DiffPair
from .guard_ring import GuardRing
from .mirror import Mirror
from .resistor import Resistor

__all__ = ["BinaryArray", "DiffPair", "GuardRing", "Mirror", "Resistor", "RuleError"]
