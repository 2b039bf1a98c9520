"""Node capacitance that H1's layout adds, and the sizing's reading of it."""
import json
import math
from pathlib import Path

import pytest

from betweenkitsgmc import node_cap, sizing_h1
from betweenkitsgmc.kits import get_kit

ROOT = Path(__file__).resolve().parents[1]
KIT = get_kit("sky130")
# the committed record may lag a fresh extraction by this much a side (0.4 % of C)
STALE_FF = 10.0


@pytest.fixture(scope="module")
def bound(sizing_data, bind_h1, tmp_path_factory):
    """H1's schematic, without the layout's capacitance, and the sizing's .param include."""
    return bind_h1(tmp_path_factory.mktemp("node_cap"), layout_c=False)


def _with_caps(netlist: Path, out: Path, lines: list) -> Path:
    """A copy of the bound H1 with test capacitors added inside resonator_h1."""
    text = netlist.read_text().replace(".ends resonator_h1", "\n".join(lines) + "\n.ends resonator_h1")
    out.write_text(text)
    return out


def test_known_capacitors_read_back_as_a_hand_count_says(bound, sizing_data, tmp_path):
    net, params = bound
    base = node_cap.measure(KIT, net, params, tmp_path / "base")
    # 50 fF floating across node 2 adds 100 fF a side; 100 fF from each side of node 1 to vss
    # adds 100 fF a side
    more = _with_caps(net, tmp_path / "more.spice",
                      ["Ctest2 outp outn 50f", "Ctest1p n1p vss 100f", "Ctest1n n1n vss 100f"])
    added = node_cap.measure(KIT, more, params, tmp_path / "more")
    print(f"base C a side: {base[1] * 1e15:.1f} and {base[2] * 1e15:.1f} fF")
    assert (added[1] - base[1]) * 1e15 == pytest.approx(100, abs=2)
    assert (added[2] - base[2]) * 1e15 == pytest.approx(100, abs=2)
    # the schematic's own C and what the layout adds make the sizing's h1_c_pf a side
    c = float(next(line.split("=")[1] for line in params.read_text().splitlines()
                   if line.startswith(".param h1_c_pf=")))
    drawn = sizing_data["h1"]["design"]["layout_cap_fF"]
    for n in (1, 2):
        assert (base[n] * 1e15 + drawn[str(n)]) / 1e3 == pytest.approx(c, rel=0.01)


def test_the_side_capacitance_and_the_inverse_follow_their_definitions():
    w = 2 * math.pi * node_cap.FREQ_HZ
    assert node_cap.side_capacitance(complex(3e-6, w * 2e-12 / 2)) == pytest.approx(2e-12)
    y = node_cap.admittance([[1 + 1j, 2], [0.5j, 3]])
    product = [[sum([[1 + 1j, 2], [0.5j, 3]][i][k] * y[k][j] for k in range(2)) for j in range(2)]
               for i in range(2)]
    assert product[0][0] == pytest.approx(1) and product[1][1] == pytest.approx(1)
    assert abs(product[0][1]) < 1e-12 and abs(product[1][0]) < 1e-12
    with pytest.raises(node_cap.NodeCapError, match="singular"):
        node_cap.admittance([[1, 2], [2, 4]])


def test_a_netlist_without_one_h1_subckt_is_refused(tmp_path):
    with pytest.raises(node_cap.NodeCapError, match="not found"):
        node_cap.with_nodes(tmp_path / "none.spice", tmp_path / "out.spice")
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt gm_core1 a b\n.ends gm_core1\n")
    with pytest.raises(node_cap.NodeCapError, match="0 '.subckt resonator_h1' lines"):
        node_cap.with_nodes(bad, tmp_path / "out.spice")
    twice = tmp_path / "twice.spice"
    twice.write_text(".subckt resonator_h1 a b\n.ends\n.subckt resonator_h1 a b\n.ends\n")
    with pytest.raises(node_cap.NodeCapError, match="2 '.subckt resonator_h1' lines"):
        node_cap.with_nodes(twice, tmp_path / "out.spice")


@pytest.mark.parametrize("record,message", [
    ("not json", "no node_fF"),
    (json.dumps({"node_fF": {"1": 200}}), "no node_fF"),
    (json.dumps({"node_fF": {"1": 200, "2": "many"}}), "no node_fF"),
    (json.dumps({"node_fF": {"1": 200, "2": 1000}}), "node 2 adds 1000 fF"),
    (json.dumps({"node_fF": {"1": -0.1, "2": 200}}), "node 1 adds -0.1 fF"),
])
def test_the_sizing_refuses_a_garbled_or_unlikely_record(record, message, tmp_path, monkeypatch):
    path = tmp_path / "sky130.layout_c.json"
    path.write_text(record)
    monkeypatch.setattr(node_cap, "data_path", lambda kit: path)
    with pytest.raises(sizing_h1.SizingH1Error, match=message):
        sizing_h1.layout_cap("sky130")


def test_the_sizing_reads_a_record_just_inside_its_range_and_none_as_zero(tmp_path, monkeypatch):
    path = tmp_path / "sky130.layout_c.json"
    path.write_text(json.dumps({"node_fF": {"1": 999.9, "2": 0}}))
    monkeypatch.setattr(node_cap, "data_path", lambda kit: path)
    got = sizing_h1.layout_cap("sky130")
    assert got["node_F"][1] == pytest.approx(999.9e-15) and got["node_F"][2] == 0
    monkeypatch.setattr(node_cap, "data_path", lambda kit: tmp_path / "missing.json")
    got = sizing_h1.layout_cap("sky130")
    assert got["node_F"] == {1: 0.0, 2: 0.0} and got["from"].startswith("none")


def test_the_committed_record_matches_a_fresh_extraction(extracted_h1, tmp_path):
    """The sizing took the committed figures; the layout built from that sizing must add the
    same capacitance again, or the record is stale (run python -m betweenkitsgmc.node_cap)."""
    committed = json.loads(node_cap.data_path("sky130").read_text())["node_fF"]
    fresh = node_cap.layout_c("sky130", ROOT / "build" / "netlist" / "sky130" / "resonator_h1.spice",
                              extracted_h1, ROOT / "build" / "sizing" / "sky130.param.sp", tmp_path)
    for n in ("1", "2"):
        print(f"node{n}_layout_ff = {fresh['node_fF'][n]} (committed {committed[n]})")
        assert abs(fresh["node_fF"][n] - committed[n]) <= STALE_FF, \
            f"node {n}: the layout adds {fresh['node_fF'][n]} fF, the record says {committed[n]}"
