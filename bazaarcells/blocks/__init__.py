from .ota import SharedOta
from .rect_loop import RectLoop
from .reference import Reference
from .stimulator import Stimulator

__all__ = ["RectLoop", "Reference", "SharedOta", "Stimulator"]
