"""Base of the clean case."""


class Thing:
    pass
