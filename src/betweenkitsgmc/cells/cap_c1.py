"""Capacitor of node 1."""
from . import cap_array


def layout(kit, net):
    return cap_array.layout(kit, net)
