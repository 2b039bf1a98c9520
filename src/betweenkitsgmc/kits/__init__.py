"""Process kits."""
from .base import Kit, KitError
from . import sky130

# kit registry: project name -> Kit
_REGISTRY = {kit.name: kit for kit in (sky130.KIT,)}
KITS = tuple(_REGISTRY)


def get_kit(name: str) -> Kit:
    """The kit of that name; an unknown name fails naming the kits there are."""
    try:
        return _REGISTRY[name]
    except (KeyError, TypeError):
        raise KitError(f"unknown kit '{name}': the kits are {', '.join(KITS)}") from None


__all__ = ["Kit", "KitError", "get_kit", "KITS"]
