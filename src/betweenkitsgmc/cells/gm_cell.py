"""gm_cell floorplan."""
from .common import flat_devices
from .engine import Floorplan

INPUT_PAIR = ("XM1", "XM2", "XM3", "XM4")


# Keep each opamp beside its cascode, so that the loop's high-impedance nets (first-stage
# output, opamp output, cascode gate) stay short; the first floorplan lost phase margin there.
# The Miller capacitor sits on the side that faces no other band's capacitor across a strip.
def _opamp_band(k: int, cap_side: str = "p"):
    a = f"XA{k}."
    nmos = [a + "XM3", a + "XM4", a + "XM8", a + "XM6", f"XM{4 + k}"]
    pmos = [a + "XM1", a + "XM2", a + "XM5", a + "XM7"]
    (pmos if cap_side == "p" else nmos).append(a + "XC1")
    return nmos, pmos


def floorplan(netlist):
    devices = flat_devices(netlist)
    names = {d.name for d in devices}
    missing = [n for n in INPUT_PAIR if n not in names]
    if missing:
        raise ValueError(f"gm_cell: the netlist has no input device {', '.join(missing)}")
    bands = [
        _opamp_band(1),
        _opamp_band(2, cap_side="n"),
        # input devices in a ptap ring of their own
        ([("ring", list(INPUT_PAIR)), "XM19", "XM20", "XM21", "XM22"],
         ["XM9", "XM11", "XM10", "XM12", "XM13", "XM15", "XM14", "XM16"]),
        _opamp_band(3),
        _opamp_band(4),
        (["XM17", "XM18", "XM29", "XM30"], ["XM25", "XM26", "XM27"]),
        (["XM23", "XM24", "XM28", "XM31", "XM32", "XM34"], ["XM33", "XM35"]),
    ]
    return devices, Floorplan(nmos=[], pmos=[], mim=[], bands=bands)
