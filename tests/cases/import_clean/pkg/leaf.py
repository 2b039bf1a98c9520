"""Leaf of the clean case."""
from .base import Thing
