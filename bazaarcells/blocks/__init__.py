from .reference import Reference

__all__ = ["Reference"]
