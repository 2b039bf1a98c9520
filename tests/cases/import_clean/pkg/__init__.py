"""Import clean case."""
from .base import Thing
from . import leaf
