"""Edits of an extracted netlist."""
from __future__ import annotations

import re


class ExtractedError(ValueError):
    """An extracted netlist that lacks what an edit needs."""


def _devices(text: str, device: str):
    """(name, first node, second node, the line's rest after the device name, its offset) of
    every instance of device, or of a device whose name starts with it (a kit's width variants)."""
    pattern = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+\S+\s+" + re.escape(device) + r"\S*(.*)$")
    for number, line in enumerate(text.splitlines()):
        m = pattern.match(line)
        if m:
            yield number, m


def chain(text: str, start: str, end: str, device: str, ground: str = "vss") -> set:
    """Names of the resistors on the paths from start to end of a flat netlist, found through
    resistor ends alone, neither past end nor through ground."""
    edges = {}
    for _, m in _devices(text, device):
        name, a, b = m.group(1), m.group(2), m.group(3)
        edges.setdefault(a, []).append((name, b))
        edges.setdefault(b, []).append((name, a))
    seen, found, todo = {start}, set(), [start]
    while todo:
        node = todo.pop()
        for name, other in edges.get(node, []):
            found.add(name)
            if other not in seen and other not in (end, ground):
                seen.add(other)
                todo.append(other)
    if not any(other == end for node in seen for _, other in edges.get(node, [])):
        raise ExtractedError(f"no {device} path from {start} to {end}")
    return found


def scale_lengths(text: str, names: set, factor: float, device: str) -> str:
    """The netlist with l= of the named devices multiplied by factor."""
    lines = text.splitlines()
    for number, m in _devices(text, device):
        if m.group(1) in names:
            rest = re.sub(r"\bl=([0-9.eE+-]+)", lambda v: f"l={float(v.group(1)) * factor:.6g}", m.group(4))
            lines[number] = lines[number][:m.start(4)] + rest
    return "\n".join(lines) + "\n"


def scale_r1_r2(text: str, factor: float, kit) -> tuple:
    """H1's extracted netlist with every strip of R1 (n1p to n1n) and R2 (outp to outn) drawn
    factor times as long; (netlist text, count of strips scaled)."""
    device = kit.device("rpoly")
    strips = chain(text, "n1p", "n1n", device, kit.ground) | chain(text, "outp", "outn", device, kit.ground)
    return scale_lengths(text, strips, factor, device), len(strips)
