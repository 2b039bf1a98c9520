"""Module b of the circle case."""


def late():
    # a circle through a function-level import
    from .a import b
    return b
