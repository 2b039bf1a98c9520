"""opamp floorplan."""
from .common import default_plan, flat_devices


def floorplan(netlist):
    devices = flat_devices(netlist)
    return devices, default_plan(devices)
