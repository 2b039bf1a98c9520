"""Guard ring."""
from __future__ import annotations

from . import library
from .geom import GRID_NM, LayoutError

REFERENCE = {"kind": "ptap", "w": 10.0, "h": 10.0}


def topology(kind, w, h) -> dict:
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"guardring: kind = {kind!r}: a ring is ptap (in the substrate) or "
                          "ntap (in an n-well)")
    for name, value in (("w", w), ("h", h)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise LayoutError(f"guardring: {name} = {value!r} is not a positive length in um")
    return {}


def opening(kit, w: float, h: float) -> tuple:
    """The keep-out box rounded up to whole placement pitches and rows, nm."""
    px, py = kit.place_pitch_nm, kit.row_pitch_nm
    w_nm, h_nm = int(round(w * 1000 / GRID_NM)) * GRID_NM, int(round(h * 1000 / GRID_NM)) * GRID_NM
    return -(-w_nm // px) * px, -(-h_nm // py) * py


def layout(kit, net, params):
    import laygo2.object as lo
    from ..export import drawing_of
    from ..kits.grids import make_grids
    from .taps import draw_tap_ring, ring_margins
    from . import templates

    port = net.top_cell.ports[0]
    inner_w, inner_h = opening(kit, params["w"], params["h"])
    ring_params = {"kind": params["kind"], "w": inner_w, "h": inner_h}
    ring_t, _ = templates(kit)["guard_ring"]

    # place the ring and label its bottom side
    design = lo.Design(name=net.top, libname="betweenkitsgmc")
    design.place(ring_t.generate(name="ring", params=ring_params), make_grids(kit)["placement"], [0, 0])
    ring = draw_tap_ring(kit, params["kind"], inner_w, inner_h)
    strap = ring.straps["B"]
    x, y = (strap.x0 + strap.x1) // 2, (strap.y0 + strap.y1) // 2
    design.append(lo.Text(xy=[x, y], layer=["m1", "label"], text=port, name=f"label_{port}"))
    labels = [(port, "m1", x, y)]

    drawing = drawing_of(design, ring.bbox)
    width, height = ring.bbox[2], ring.bbox[3]
    mx, my = ring_margins(kit)
    um2 = 1e-6
    info = {"width_um": width / 1000, "height_um": height / 1000, "devices": 0,
            "shares": {"rings and taps": (width * height - inner_w * inner_h) * um2,
                       "keep-out": inner_w * inner_h * um2},
            "notes": [f"{params['kind']} ring on {port} around a keep-out opening of "
                      f"{inner_w / 1000:g} x {inner_h / 1000:g} um, its sides {mx / 1000:g} um "
                      f"wide left and right and {my / 1000:g} um top and bottom"]}
    return design, drawing, labels, info


def make(kit, **params):
    return library.make("guardring", kit, params)
