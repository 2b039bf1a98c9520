"""MIM capacitor unit."""
from __future__ import annotations

import math

from .geom import GRID_NM, Drawing, LayoutError, Strap, snap_up
from .vias import add_via


def _side(kit, name: str, value) -> int:
    """A side length in nm, refused unless it is a whole number on the grid and at least capm.1."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LayoutError(f"MIM {name} must be a length in nm, not {value!r}")
    if not math.isfinite(value) or value != int(value):
        raise LayoutError(f"MIM {name} = {value!r} nm is not a whole number of nm")
    value = int(value)
    if value < kit.rule("capm.1"):
        raise LayoutError(f"MIM {name} = {value} nm is under capm.1 ({kit.rule('capm.1')} nm)")
    if value % GRID_NM:
        raise LayoutError(f"MIM {name} = {value} nm is off the {GRID_NM} nm manufacturing grid")
    return value


def _on_grid(v: float) -> int:
    return int(v // GRID_NM) * GRID_NM


def draw_mim(kit, w_nm, l_nm, centred: bool = False) -> Drawing:
    """A MIM of w_nm by l_nm, capm on an m3 bottom plate with a column of via3 up to an m4 spine
    on the top plate. Strap 'top' is an m2 bar below the plate and strap 'bot' an m2 bar above
    it. The bbox holds half of capm.2b around the bottom plate, so units abut, and any other m3
    must keep the other half outside the bbox. With centred, the plate sits midway between the
    strap zones, so a copy mirrored about x (MX) keeps its plate in line with this one."""
    w = _side(kit, "w", w_nm)
    l = _side(kit, "l", l_nm)
    r = kit.rules
    pitch = kit.place_pitch_nm
    line = sum(kit.track["m3"])         # strap lines lie at line / 2 + k line
    d = Drawing()

    # derive rule distances from the via cuts
    plate = r["capm.3"]
    halo = r["capm.2b"] // 2
    cut_inset = r["capm.4"] + r["via3.4"]
    via2_clear = r["capm.8"] + r["via2.4"]
    land_clear = max(r["capm.11"], r["capm.2b"] + plate)
    v2, v3 = r["via2.1a"], r["via3.1"]
    bar_h = v2 + 2 * r["via2.4a"]
    land_h = kit.track["m3"][0]
    land_w = snap_up(max(v3 + 2 * r["via3.5"], -(-r["m3.6"] // land_h)), 10)
    tongue_h = v2 + 2 * r["m3.4"]

    # size the outline, straps half a line inside the bottom and top edges
    y_top = line // 2
    y_cap0 = y_top + land_h // 2 + land_clear
    height = snap_up(y_cap0 + l + max(plate + halo, via2_clear + v2 // 2 + line // 2), line)
    if centred:
        height = max(height, snap_up(2 * y_cap0 + l, line))
        y_cap0 = _on_grid((height - l) / 2)
    y_bot = height - line // 2
    width = snap_up(w + 2 * (plate + halo), pitch)
    x_cap0 = _on_grid((width - w) / 2)
    cap = (x_cap0, y_cap0, x_cap0 + w, y_cap0 + l)

    # Draw the plates. Keep the top plate's m4 to one spine, because Magic's extraction counts m4
    # over the plate as m4-m3 overlap (its capm plane is not between them). An m4 sheet added
    # about 10 fF between the plates of an 11.4 um unit.
    d.add("capm", *cap)
    d.add("m3", cap[0] - plate, cap[1] - plate, cap[2] + plate, cap[3] + plate)
    step = v3 + r["via3.2"]
    count = (l - 2 * cut_inset - v3) // step + 1
    x_c = _on_grid((cap[0] + cap[2]) / 2)
    y_v = _on_grid(cap[1] + (l - (count - 1) * step - v3) / 2)
    for j in range(count):
        d.add("via3", x_c - v3 // 2, y_v + j * step, x_c - v3 // 2 + v3, y_v + j * step + v3)
    spine = v3 + 2 * r["m4.3"]

    # pick two m2 track pairs for the strap bars, bot on the left and top on the right
    m2_half = kit.track["m2"][0] // 2
    pad = v2 // 2 + r["via2.4a"]
    edge = r["m3.2"] // 2

    def fits(k):
        x_b, x_t = (k + 1) * pitch, (k + 3) * pitch
        return (x_b - pad >= cap[0] - plate and x_b + pad <= cap[2] + plate
                and x_t + land_w // 2 <= width - edge and k * pitch + pitch // 2 - m2_half >= 0)

    tracks = width // pitch
    ks = sorted((k for k in range(tracks - 3) if fits(k)), key=lambda k: abs(k + 2 - tracks / 2))
    if not ks:
        raise LayoutError(f"MIM {w} x {l} nm: no two m2 track pairs fit its straps")
    first = ks[0]
    bot_x0, bot_x1 = first * pitch + pitch // 2 - m2_half, (first + 1) * pitch + pitch // 2 + m2_half
    top_x0, top_x1 = bot_x0 + 2 * pitch, bot_x1 + 2 * pitch
    x_b = (bot_x0 + bot_x1) // 2
    x_t = (top_x0 + top_x1) // 2

    # bring the top plate down to its landing, then via3 and via2 onto the 'top' bar
    d.add("m2", top_x0, y_top - bar_h // 2, top_x1, y_top + bar_h // 2)
    d.add("m3", x_t - land_w // 2, y_top - land_h // 2, x_t + land_w // 2, y_top + land_h // 2)
    add_via(kit, d, "via2", x_t, y_top)
    add_via(kit, d, "via3", x_t, y_top)
    d.add("m4", min(x_c, x_t) - spine // 2, y_top - spine // 2, max(x_c, x_t) + spine // 2,
          y_top + spine // 2)
    d.add("m4", x_c - spine // 2, y_top - spine // 2, x_c - spine // 2 + spine,
          y_v + (count - 1) * step + v3 + r["m4.3"])

    # lift the bottom plate to the 'bot' bar within the plate's width
    d.add("m3", max(x_b - land_w // 2, cap[0] - plate), cap[3],
          min(x_b + land_w // 2, cap[2] + plate), y_bot + tongue_h // 2)
    d.add("m2", bot_x0, y_bot - bar_h // 2, bot_x1, y_bot + bar_h // 2)
    add_via(kit, d, "via2", x_b, y_bot)

    d.straps = {"top": Strap("top", "m2", top_x0, y_top - bar_h // 2, top_x1, y_top + bar_h // 2),
                "bot": Strap("bot", "m2", bot_x0, y_bot - bar_h // 2, bot_x1, y_bot + bar_h // 2)}
    d.bbox = (0, 0, width, height)
    return d
