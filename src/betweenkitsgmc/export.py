"""GDS export."""
from __future__ import annotations

import os
import tempfile

import numpy as np


def _role_layer(kit, layer):
    """laygo2 [role, purpose] -> (GDS layer, datatype)."""
    role, purpose = layer[0], layer[1]
    if purpose == "drawing":
        return kit.layer(role)
    if purpose == "pin":
        return kit.layer(f"{role}_pin")
    if purpose == "label":
        return kit.layer(f"{role}_label")
    raise ValueError(f"no GDS layer for purpose '{purpose}' of {role}")


def _transform(xy, tf):
    import laygo2.util.transform as ltf
    return np.dot(np.asarray(xy), ltf.Mt(tf).T)


def flatten(design):
    """Every shape of the Design as (layer, purpose, x0, y0, x1, y1) and texts as (layer, text, x, y)."""
    import laygo2.object as lo
    rects, texts = [], []
    for name, obj in design.items():
        if isinstance(obj, lo.VirtualInstance):
            for en, el in obj.native_elements.items():
                if isinstance(el, lo.Rect):
                    xy = obj.xy + _transform(el.xy, obj.transform)
                    x0, x1 = sorted([xy[0][0], xy[1][0]])
                    y0, y1 = sorted([xy[0][1], xy[1][1]])
                    rects.append((el.layer[0], el.layer[1], int(x0), int(y0), int(x1), int(y1)))
        elif isinstance(obj, lo.Rect):
            # a routed wire holds its centre line; its extensions give the width and the ends
            xy = np.sort(np.asarray(obj.xy), axis=0)
            hx, vx = int(obj.hextension or 0), int(obj.vextension or 0)
            rects.append((obj.layer[0], obj.layer[1], int(xy[0][0]) - hx, int(xy[0][1]) - vx,
                          int(xy[1][0]) + hx, int(xy[1][1]) + vx))
        elif isinstance(obj, lo.Text):
            texts.append((obj.layer[0], obj.layer[1], obj.text, int(obj.xy[0]), int(obj.xy[1])))
        elif isinstance(obj, lo.Pin):
            xy = np.sort(np.asarray(obj.xy), axis=0)
            rects.append((obj.layer[0], "pin", int(xy[0][0]), int(xy[0][1]),
                          int(xy[1][0]), int(xy[1][1])))
        else:
            raise TypeError(f"export: no translation for {type(obj).__name__} {name}")
    return rects, texts


def drawing_of(design, bbox):
    """The Design's shapes as a Drawing with the given box; pin and label shapes keep their
    purpose in the role's name (m3_pin)."""
    from .primitives.geom import Drawing
    drawing = Drawing()
    rects, _ = flatten(design)
    for role, purpose, x0, y0, x1, y1 in rects:
        drawing.add(role if purpose == "drawing" else f"{role}_{purpose}", x0, y0, x1, y1)
    drawing.bbox = tuple(bbox)
    return drawing


def write_klayout(kit, design, cellname, path):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cellname)
    rects, texts = flatten(design)
    layers = {}
    for role, purpose, x0, y0, x1, y1 in rects:
        key = _role_layer(kit, [role, purpose])
        li = layers.setdefault(key, ly.layer(*key))
        top.shapes(li).insert(kdb.Box(x0, y0, x1, y1))
    for role, purpose, text, x, y in texts:
        key = _role_layer(kit, [role, purpose])
        li = layers.setdefault(key, ly.layer(*key))
        top.shapes(li).insert(kdb.Text(text, kdb.Trans(x, y)))
        # The pin layer holds a small box under each label as well.
        pk = _role_layer(kit, [role, "pin"])
        pli = layers.setdefault(pk, ly.layer(*pk))
        top.shapes(pli).insert(kdb.Box(x - 50, y - 50, x + 50, y + 50))
    # Merge each shape layer so the file holds one polygon per connected piece (label layers
    # hold texts only and are left as they are).
    label_keys = {_role_layer(kit, [t[0], t[1]]) for t in texts}
    for key, li in layers.items():
        if key in label_keys:
            continue
        reg = kdb.Region(top.shapes(li))
        reg.merge()
        top.shapes(li).clear()
        top.shapes(li).insert(reg)
    ly.write(path)


def _layermap_file(kit, path):
    lines = []
    for role, (l, d) in kit.layers.items():
        if role.endswith("_pin"):
            lines.append(f"{role[:-4]} pin {l} {d}")
        elif role.endswith("_label"):
            lines.append(f"{role[:-6]} label {l} {d}")
        else:
            lines.append(f"{role} drawing {l} {d}")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def _xor_layers(path_a, path_b, cellname, scale_b=1.0):
    """Layers (as 'L/D') on which two GDS files differ, after flattening (b scaled by scale_b)."""
    import klayout.db as kdb
    la, lb = kdb.Layout(), kdb.Layout()
    la.read(path_a)
    lb.read(path_b)
    ca, cb = la.cell(cellname), lb.cell(cellname)
    if ca is None or cb is None:
        return ["top cell missing"]
    if scale_b != 1.0:
        cb.transform(kdb.ICplxTrans(scale_b))
    keys = {(i.layer, i.datatype) for i in la.layer_infos()} | {(i.layer, i.datatype) for i in lb.layer_infos()}
    diff = []
    for l, d in sorted(keys):
        ia = la.find_layer(l, d)
        ib = lb.find_layer(l, d)
        ra = kdb.Region(ca.begin_shapes_rec(ia)) if ia is not None else kdb.Region()
        rb = kdb.Region(cb.begin_shapes_rec(ib)) if ib is not None else kdb.Region()
        if not (ra ^ rb).is_empty():
            diff.append(f"{l}/{d}")
        ta = {(t.string, t.x, t.y) for t in kdb.Texts(ca.begin_shapes_rec(ia))} if ia is not None else set()
        tb = {(t.string, t.x, t.y) for t in kdb.Texts(cb.begin_shapes_rec(ib))} if ib is not None else set()
        if ta != tb and f"{l}/{d}" not in diff:
            diff.append(f"{l}/{d} labels")
    return diff


def _size_ratio(path_a, path_b, cellname):
    import klayout.db as kdb
    la, lb = kdb.Layout(), kdb.Layout()
    la.read(path_a)
    lb.read(path_b)
    ba, bb = la.cell(cellname).dbbox(), lb.cell(cellname).dbbox()
    return bb.width() / ba.width() if ba.width() > 0 else None


def export(kit, design, cellname, path) -> str:
    """Write the Design to path; return the exporter line for the build report."""
    # Write through klayout.db first: laygo2's exporter drops Text objects and leaves instance
    # transforms undone, so its file is kept only where an XOR finds every layer equal.
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    write_klayout(kit, design, cellname, path)
    reason = ""
    with tempfile.TemporaryDirectory() as tmp:
        lmap = os.path.join(tmp, "layers.map")
        _layermap_file(kit, lmap)
        side = os.path.join(tmp, "laygo2.gds")
        try:
            import laygo2.interface.gdspy as lgds
            import laygo2.object as lo
            lib = lo.Library(name="betweenkitsgmc")
            lib.append(design)
            lgds.export(lib, filename=side, cellname=cellname, scale=1e-9,
                        layermapfile=lmap, physical_unit=1e-9, logical_unit=1e-3)
            diff = _xor_layers(path, side, cellname)
            if not diff:
                os.replace(side, path)
                return "exporter: laygo2 (gdspy); its output equals the klayout.db export on every layer"
            ratio = _size_ratio(path, side, cellname)
            if ratio and abs(ratio - 1000) < 1:
                rest = _xor_layers(path, side, cellname, scale_b=1e-3)
                reason = ("laygo2's export writes the nm coordinates as um (1000 times too large: "
                          "its scale argument is unused)")
                reason += ("; undoing that, it differs on " + ", ".join(rest[:6]) +
                           (f" and {len(rest) - 6} more" if len(rest) > 6 else "")) if rest else \
                    "; undoing that, every layer is equal"
            else:
                reason = "laygo2's export differs on " + ", ".join(diff[:8]) + \
                    (f" and {len(diff) - 8} more" if len(diff) > 8 else "")
        except Exception as e:  # laygo2's exporter failing is a reported outcome, not a crash
            reason = f"laygo2's export failed: {type(e).__name__}: {str(e).splitlines()[0] if str(e) else ''}"
    return f"exporter: klayout.db (flattened); {reason}"
