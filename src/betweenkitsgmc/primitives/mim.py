"""MIM capacitor unit."""
from __future__ import annotations

from .geom import Drawing, LayoutError, Strap, snap_up
from .vias import add_via


def draw_mim(kit, w_nm: int, l_nm: int) -> Drawing:
    r = kit.rules
    if min(w_nm, l_nm) < r["capm.1"]:
        raise LayoutError(f"MIM side {min(w_nm, l_nm)} nm is under capm.1 ({r['capm.1']} nm)")
    pitch = kit.place_pitch_nm
    m2w, m2s = kit.track["m2"]
    d = Drawing()
    enc3 = r["capm.3"] + 60                     # m3 bottom plate around the cap
    # Landing pads: two m2 pads side by side below the plate, each two m2 tracks wide.
    pad_w = 4 * pitch - m2s
    pad_h = 2 * (r["via2.1a"] // 2 + r["via2.4a"]) + 200
    y_pad0 = 0
    y_pad1 = y_pad0 + pad_h
    # Bottom plate sits above the pads, clear of the top plate's m3 landing by capm.11.
    y_cap0 = y_pad1 + r["capm.11"] + 200
    x_cap0 = max(enc3 + 100, 3 * pitch)
    cap = (x_cap0, y_cap0, x_cap0 + w_nm, y_cap0 + l_nm)
    d.add("capm", *cap)
    d.add("m3", cap[0] - enc3, cap[1] - enc3, cap[2] + enc3, cap[3] + enc3)
    # Top plate: via3 array inside the cap, m4 over it.
    v3 = r["via3.1"]
    inset = r["capm.4"] + r["via3.4"] + 60
    sp = r["via3.2"] + 100
    xs = range(cap[0] + inset, cap[2] - inset - v3 + 1, v3 + sp)
    ys = range(cap[1] + inset, cap[3] - inset - v3 + 1, v3 + sp)
    if not list(xs) or not list(ys):
        raise LayoutError(f"MIM {w_nm} x {l_nm} nm has no room for a top-plate via")
    for x in xs:
        for y in ys:
            d.add("via3", x, y, x + v3, y + v3)
    m4e = r["m4.3"] + 40
    d.add("m4", cap[0], cap[1], cap[2], cap[3])
    # 'bot': a strip of the bottom plate down to its pad, via2 onto m2.
    bx0 = 0
    bx1 = bx0 + pad_w
    d.add("m2", bx0, y_pad0, bx1, y_pad1)
    bcx = (bx0 + bx1) // 2
    d.add("m3", bx0, y_pad0, bx1, cap[1] - enc3 + 10)
    d.add("m3", bx0, cap[1] - enc3, cap[0] - enc3 + 10, cap[3] + enc3) if bx1 < cap[0] - enc3 else None
    add_via(kit, d, "via2", bcx, (y_pad0 + y_pad1) // 2)
    # 'top': the m4 plate runs left, then down to its own pad, via3 and via2 onto m2.
    tx0 = cap[2] + enc3 + r["capm.11"]
    tx0 = snap_up(tx0, pitch)
    tx1 = tx0 + pad_w
    tcx = (tx0 + tx1) // 2
    d.add("m4", cap[2] - 10, cap[3] - 2 * m4e - 400, tx1, cap[3])
    d.add("m4", tx0, y_pad0, tx1, cap[3])
    d.add("m2", tx0, y_pad0, tx1, y_pad1)
    add_via(kit, d, "via2", tcx, (y_pad0 + y_pad1) // 2)
    add_via(kit, d, "via3", tcx, (y_pad0 + y_pad1) // 2)
    side = 520                                   # m3 landing of m3.6 area at least
    d.add("m3", tcx - side // 2, (y_pad0 + y_pad1) // 2 - side // 2,
          tcx + side // 2, (y_pad0 + y_pad1) // 2 + side // 2)
    d.straps = {"bot": Strap("bot", "m2", bx0, y_pad0, bx1, y_pad1),
                "top": Strap("top", "m2", tx0, y_pad0, tx1, y_pad1)}
    x1 = snap_up(tx1 + m2s, pitch)
    d.bbox = (0, y_pad0, x1, cap[3] + enc3 + 300)
    return d
