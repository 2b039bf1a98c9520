"""R2 of H1."""
from .res_array import layout

__all__ = ["layout"]
