"""Layout primitives."""
from .geom import Drawing, LayoutError, as_template


def templates(kit) -> dict:
    """The kit's laygo2 templates: name -> (UserDefinedTemplate, reference params)."""
    from .mos import draw_finger_row
    from .taps import draw_tap_strip, draw_tap_ring
    from .vias import draw_via_stack
    from .mim import draw_mim
    from .rpoly import draw_rpoly

    t = {
        "nmos_row": (lambda p: draw_finger_row(kit, "nmos", p["w"], p["l"], p["nf"]),
                     {"w": 2000, "l": 500, "nf": 2}),
        "pmos_row": (lambda p: draw_finger_row(kit, "pmos", p["w"], p["l"], p["nf"]),
                     {"w": 2000, "l": 500, "nf": 2}),
        "pmos_lvt_row": (lambda p: draw_finger_row(kit, "pmos_lvt", p["w"], p["l"], p["nf"]),
                         {"w": 2000, "l": 500, "nf": 2}),
        "ptap_strip": (lambda p: draw_tap_strip(kit, "ptap", p["length"]), {"length": 5000}),
        "ntap_strip": (lambda p: draw_tap_strip(kit, "ntap", p["length"]), {"length": 5000}),
        "via_stack": (lambda p: draw_via_stack(kit, p["bottom"], p["top"]),
                      {"bottom": "m1", "top": "m4"}),
        "guard_ring": (lambda p: draw_tap_ring(kit, p["kind"], p["w"], p["h"]),
                       {"kind": "ptap", "w": 6000, "h": 4000}),
        "mim": (lambda p: draw_mim(kit, p["w"], p["l"]), {"w": 5000, "l": 5000}),
        "rpoly": (lambda p: draw_rpoly(kit, p["w"], p["l"], p.get("segments", 1)),
                  {"w": 690, "l": 7000, "segments": 1}),
    }
    return {name: (as_template(f"{kit.name}_{name}", draw), ref) for name, (draw, ref) in t.items()}
