"""Capacitor of node 2."""
from . import cap_array


def layout(kit, net):
    return cap_array.layout(kit, net)
