from ..layout import RuleError
from .guard_ring import GuardRing
from .mirror import Mirror

__all__ = ["GuardRing", "Mirror", "RuleError"]
