"""Process kits. Everything that differs between kits lives here."""
from .base import Kit, KitError, get_kit, KITS

__all__ = ["Kit", "KitError", "get_kit", "KITS"]
