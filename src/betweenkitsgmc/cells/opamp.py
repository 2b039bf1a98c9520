"""opamp: the two-stage Miller opamp of the Gm cell (thesis, section 4.2.4.1, Fig. 4.11)."""
from .common import default_plan, flat_devices


def floorplan(netlist):
    devices = flat_devices(netlist)
    return devices, default_plan(devices)
