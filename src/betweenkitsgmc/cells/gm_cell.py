"""gm_cell: triode-input transconductor (thesis, section 4.2.4.1).

Floorplan: the four input devices XM1..XM4 first in the nmos row, in a ptap guard ring of their
own; then the rest of the nmos devices (the opamps' among them); the pmos row; the opamps'
Miller capacitors in the MIM row.
"""
from .common import default_plan, flat_devices

INPUT_PAIR = ("XM1", "XM2", "XM3", "XM4")
BANDS = 5          # row pairs; the cell is about as tall as it is wide


def floorplan(netlist):
    devices = flat_devices(netlist)
    names = {d.name for d in devices}
    missing = [n for n in INPUT_PAIR if n not in names]
    if missing:
        raise ValueError(f"gm_cell: the netlist has no input device {', '.join(missing)}")
    return devices, default_plan(devices, rings=[INPUT_PAIR], bands=BANDS)
