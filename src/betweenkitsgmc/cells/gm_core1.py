"""gm_core1 floorplan."""
from .gm_core import floorplan as _floorplan


def floorplan(netlist):
    return _floorplan(netlist, 1)
