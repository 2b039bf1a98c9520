"""MIM plates traced through a drawing."""
import klayout.db as kdb


def trace(drawing, labels):
    """(l2n, layers, plates) of the drawing: its m2 to m4 and capm connected as Magic joins
    them (via3 on capm joins m4 to the top plate, via3 elsewhere joins m4 to m3), nets named
    by the labels, and (top net, bottom net, x, y of the centre) of every capm."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("cell")
    index = {}
    for role, x0, y0, x1, y1 in drawing.rects:
        index.setdefault(role, ly.layer(len(index) + 1, 0))
        top.shapes(index[role]).insert(kdb.Box(x0, y0, x1, y1))
    text = ly.layer(1000, 0)
    for net, _, x, y in labels:
        top.shapes(text).insert(kdb.Text(net, kdb.Trans(x, y)))
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    layer = {role: l2n.make_layer(index[role], role)
             for role in ("m2", "via2", "m3", "via3", "m4", "capm")}
    names = l2n.make_text_layer(text, "names")
    contact = layer["via3"] & layer["capm"]
    via3 = layer["via3"] - layer["capm"]
    l2n.register(contact, "contact")
    l2n.register(via3, "via3_wire")
    for role in ("m2", "m3", "m4", "capm"):
        l2n.connect(layer[role])
    for lower, cut, upper in (("m2", layer["via2"], "m3"), ("m3", via3, "m4"),
                              ("capm", contact, "m4")):
        l2n.connect(layer[lower], cut)
        l2n.connect(cut, layer[upper])
    l2n.connect(layer["m3"], names)
    l2n.extract_netlist()
    plates = []
    for role, x0, y0, x1, y1 in drawing.rects:
        if role == "capm":
            centre = kdb.Point((x0 + x1) // 2, (y0 + y1) // 2)
            plates.append((l2n.probe_net(layer["capm"], centre).expanded_name(),
                           l2n.probe_net(layer["m3"], centre).expanded_name(),
                           (x0 + x1) / 2, (y0 + y1) / 2))
    return l2n, layer, plates
