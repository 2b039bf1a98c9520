"""Module a of the circle case."""
from . import b
