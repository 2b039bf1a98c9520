"""Device lines of a kit."""
from __future__ import annotations

from dataclasses import dataclass, field

from .kits import Kit, KitError


@dataclass
class Instance:
    """One instance of a cell: a device of a generic kind, or a sub-cell."""
    name: str                 # as in the topology, e.g. XM1
    kind: str                 # nmos, pmos, pmos_lvt, mim, rpoly, or "cell" for a sub-cell
    model: str                # the kit's device name, or the sub-cell name
    pins: dict                # pin -> net, ordered: d g s b / top bot / a b / the sub-cell's ports
    w: float | None = None    # um, total width of all fingers (None for a sub-cell)
    l: float | None = None    # um
    nf: int | None = None     # fingers (transistors only)
    ties: dict = field(default_factory=dict)   # kit device pins beyond the generic ones -> net
    line: int | None = None   # line in the topology file

    @property
    def cell(self) -> str | None:
        """The sub-cell name, or None for a device."""
        return self.model if self.kind == "cell" else None

    @property
    def sizes(self) -> dict:
        return {k: v for k, v in (("w", self.w), ("l", self.l), ("nf", self.nf)) if v is not None}


def _fmt(v: float) -> str:
    s = f"{v:.6f}".rstrip("0").rstrip(".")
    return s if s not in ("", "-0") else "0"


def _fmt_len(v: float, kit: Kit) -> str:
    """A length in um, written in the kit's unit: plain um, or metres with the u suffix."""
    if kit.length_unit == "um":
        return _fmt(v)
    if kit.length_unit == "m":
        return _fmt(v) + "u"
    raise KitError(f"kit {kit.name}: unknown length_unit '{kit.length_unit}'")


def device_line(inst: Instance, kit: Kit) -> str:
    nets = list(inst.pins.values()) + list(inst.ties.values())
    words = [inst.name, *nets, inst.model]
    if inst.kind != "cell":
        words += [f"w={_fmt_len(inst.w, kit)}", f"l={_fmt_len(inst.l, kit)}"]
        if inst.nf is not None:
            words.append(f"nf={inst.nf}")
    return " ".join(words)
