"""Own layout checks."""
from __future__ import annotations

import re
import traceback

NAME = re.compile(r"^[A-Za-z_][\w.#]*$")


class InputError(Exception):
    """A GDS, declaration, schematic or kit that a check cannot use."""


def outcome(cell: str, check) -> int:
    """Run check() for a cell: its own exit code, 1 on a bad input, 2 on an internal error."""
    if not NAME.match(cell):
        print(f"FAIL {cell}: '{cell}' is not a cell name")
        return 1
    try:
        return check()
    except InputError as e:
        print(f"FAIL {cell}: {e}")
        return 1
    except Exception:
        traceback.print_exc()
        print(f"FAIL {cell}: the check stopped on an internal error (traceback above)")
        return 2
