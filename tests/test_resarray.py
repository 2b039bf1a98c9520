"""Resistor array primitive (SKY130, no simulator)."""
from pathlib import Path

import klayout.db as kdb
import laygo2.object as lo
import pytest

from betweenkitsgmc import netlist as nl
from betweenkitsgmc.export import export
from betweenkitsgmc.kits import KitError, get_kit
from betweenkitsgmc.primitives import library, resarray
from betweenkitsgmc.primitives.geom import LayoutError

KIT = get_kit("sky130")
CASES = Path(__file__).resolve().parent / "cases" / "resarray_primitive"
PORTS = ["a1", "b1", "a2", "b2", "a4", "b4", "vss"]


def _region(cell, role):
    return kdb.Region(cell.shapes(cell.layout().layer(*KIT.layer(role)))).merged()


def read_back(path):
    """Strips, labels and nets of the GDS: each strip's body box, the label texts by layer, and
    the strips on each resistor from a{k} to b{k} with the strips tied to vss at both heads."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell("resarray")
    bodies = sorted((s.bbox() for s in top.shapes(layout.layer(*KIT.layer("polyres"))).each()),
                    key=lambda b: b.left)
    texts = {}
    for role in ("m1_label", "m2_label"):
        for s in top.shapes(layout.layer(*KIT.layer(role))).each():
            texts[s.text.string] = (role[:2], s.text.x, s.text.y)

    # join m1 and m2 pieces through via1
    pieces = list(_region(top, "m1").each()) + list(_region(top, "m2").each())
    m1_count = len(list(_region(top, "m1").each()))
    owner = list(range(len(pieces)))

    def find(i):
        while owner[i] != i:
            owner[i] = owner[owner[i]]
            i = owner[i]
        return i

    for cut in _region(top, "via1").each():
        cut_r = kdb.Region(cut)
        hits = [i for i, p in enumerate(pieces) if not (kdb.Region(p) & cut_r).is_empty()]
        assert any(i < m1_count for i in hits) and any(i >= m1_count for i in hits), \
            f"via1 at {cut.bbox()} lands on m1 and m2 both"
        for i in hits[1:]:
            owner[find(i)] = find(hits[0])

    def net_at(role, x, y):
        point = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
        start = 0 if role == "m1" else m1_count
        stop = m1_count if role == "m1" else len(pieces)
        found = {find(i) for i in range(start, stop)
                 if not (kdb.Region(pieces[i]) & point).is_empty()}
        assert len(found) == 1, f"{role} at ({x}, {y}) is on {len(found)} nets"
        return found.pop()

    # find the m1 net of each strip's heads
    poly = _region(top, "poly")
    heads = []
    for body in bodies:
        strip = poly & kdb.Region(kdb.Box(body.left, -10**9, body.right, 10**9))
        ends = []
        for box in (kdb.Box(body.left, -10**9, body.right, body.bottom),
                    kdb.Box(body.left, body.top, body.right, 10**9)):
            head = strip & kdb.Region(box)
            nets = {find(i) for i in range(m1_count)
                    if not (kdb.Region(pieces[i]) & head).is_empty()}
            assert len(nets) == 1, \
                f"the head of the strip at x {body.center().x} is on {len(nets)} m1 nets"
            ends.append(nets.pop())
        heads.append(ends)

    # walk each resistor from a to b through the strips
    ground = net_at(*texts["vss"])
    dummies = [i for i, (a, b) in enumerate(heads) if a == b == ground]
    chains = {}
    for k in (1, 2, 4):
        node, end, chain = net_at(*texts[f"a{k}"]), net_at(*texts[f"b{k}"]), []
        while node != end:
            step = [i for i, ends in enumerate(heads) if node in ends and i not in chain]
            assert len(step) == 1, f"a{k}: net meets {len(step)} strips"
            chain.append(step[0])
            node = [n for n in heads[step[0]] if n != node][0]
        chains[k] = chain
    return bodies, texts, chains, dummies, top.bbox()


@pytest.mark.parametrize("l_um", [resarray.REFERENCE["l"], 12.5])
def test_the_array_builds(l_um, tmp_path):
    params = {**resarray.REFERENCE, "l": l_um}
    net, full = library.bind("resarray", KIT, params)
    design, drawing, labels, info = resarray.layout(KIT, net, full)
    gds = tmp_path / "resarray.gds"
    print(export(KIT, design, "resarray", str(gds)))
    print(f"l {l_um} um: {info['width_um']:.2f} x {info['height_um']:.2f} um, "
          f"shares {info['shares']}")
    for note in info["notes"]:
        print(note)

    # check sizes and labels
    bodies, texts, chains, dummies, box = read_back(gds)
    width, height = info["width_um"] * 1000, info["height_um"] * 1000
    assert box.left >= 0 and box.bottom >= 0 and box.right <= width and box.top <= height
    assert sum(info["shares"].values()) <= info["width_um"] * info["height_um"]
    assert info["devices"] == 7
    assert [b.width() for b in bodies] == [690] * 9
    assert [b.height() for b in bodies] == [round(l_um * 1000)] * 9
    assert [t[0] for t in labels] == PORTS
    assert sorted(texts) == sorted(PORTS) == sorted(net.top_cell.ports)
    assert texts["vss"][0] == "m1"
    for port in PORTS[:-1]:
        metal, x, y = texts[port]
        assert metal == "m2", port
        edge = height if port == "b1" else 0
        assert abs(y - edge) <= 320, f"{port} label at y {y}, not on the edge at {edge}"

    # check strips, dummies and centroids
    print(f"strips {len(bodies)}, dummies at {dummies}, resistors on strips {chains}")
    assert len(bodies) == 9
    assert dummies == [0, 8]
    assert {k: len(c) for k, c in chains.items()} == {1: 1, 2: 2, 4: 4}
    assert sorted(i for c in chains.values() for i in c) == list(range(1, 8))
    centres = {k: sum(bodies[i].center().x for i in c) / len(c) for k, c in chains.items()}
    print(f"centroids {centres}")
    assert max(centres.values()) - min(centres.values()) < 1


def test_make_gives_a_design():
    design = resarray.make("sky130")
    assert isinstance(design, lo.Design)
    assert resarray.topology(**resarray.REFERENCE) == {"w": 0.69, "l": 7.0}


@pytest.mark.parametrize("params,msg", [
    ({"w": 0.7}, r"w = 0.7 um is no width"),                  # 10 nm over the 690 nm strip
    ({"w": "0.69"}, r"w = '0.69' is not a positive length"),
    ({"w": True}, r"w = True is not a positive length"),
    ({"l": 0.495}, r"l = 0.495 um is under .* shortest body"),  # 5 nm under 500 nm
    ({"l": 7.0001}, r"l = 7.0001 um is off the 5 nm grid"),
    ({"l": -7.0}, r"l = -7.0 is not a positive length"),
    ({"l": float("nan")}, r"l = nan is not a positive length"),
    ({"segments": 2}, r"no parameter segments"),
])
def test_bad_parameters_are_refused(params, msg):
    print(f"{params}: expecting '{msg}'")
    with pytest.raises(LayoutError, match=msg):
        resarray.make("sky130", **params)


def test_a_kit_named_nokit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        resarray.make("nokit")


def test_a_netlist_off_the_array_is_refused():
    # R4 of three strips
    net = nl.load("resarray", KIT, {"w": 0.69, "l": 7.0}, netlist_dir=CASES)
    with pytest.raises(LayoutError, match="a4 to b4 runs through 3 strips, not 4"):
        resarray.layout(KIT, net, dict(resarray.REFERENCE))
