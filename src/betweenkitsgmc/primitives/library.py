"""Primitive library calls."""
from __future__ import annotations

import importlib

from .. import netlist as nl
from ..kits import Kit, KitError, get_kit
from .geom import LayoutError

PRIMITIVES = ("ccpair", "mirror", "caparray", "resarray", "guardring")


def module(name: str):
    if name not in PRIMITIVES:
        raise LayoutError(f"no primitive '{name}' (primitives: {', '.join(PRIMITIVES)})")
    return importlib.import_module(f"betweenkitsgmc.primitives.{name}")


def parameters(name: str, params: dict) -> dict:
    """The reference parameters of the primitive with the caller's in their place; a name that
    the primitive does not take fails."""
    ref = module(name).REFERENCE
    unknown = sorted(set(params) - set(ref))
    if unknown:
        raise LayoutError(f"{name}: no parameter {', '.join(unknown)} (it takes "
                          f"{', '.join(ref)})")
    return {**ref, **params}


def bind(name: str, kit, params: dict | None = None):
    """(Netlist, full parameters) of the primitive: netlists/NAME.spice bound to the kit with the
    sizes that the parameters give."""
    if isinstance(kit, str):
        kit = get_kit(kit)
    if not isinstance(kit, Kit):
        raise KitError(f"{name}: a kit or a kit's name is needed, not {kit!r}")
    full = parameters(name, params or {})
    sizes = module(name).topology(**full)
    return nl.load(name, kit, sizes), full


def draw(name: str, kit, params: dict | None = None):
    """(design, drawing, labels, info) of the primitive."""
    net, full = bind(name, kit, params)
    return module(name).layout(net.kit, net, full)


def make(name: str, kit, params: dict | None = None):
    """The primitive as a laygo2 Design."""
    return draw(name, kit, params)[0]
