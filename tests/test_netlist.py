"""Binding the kit-neutral topology netlists to a kit (betweenkitsgmc.netlist)."""
import dataclasses
from pathlib import Path

import pytest

from betweenkitsgmc.devices import Instance, device_line
from betweenkitsgmc.kits import KitError, get_kit
from betweenkitsgmc.netlist import NetlistError, load, main, topology_params

CASES = Path(__file__).parent / "cases"
PARAMS = {"w_in": 3.0, "l_in": 1.5, "w_load": 8}


def test_bind_small_topology(tmp_path):
    nl = load("netlist_pair", "sky130", PARAMS, CASES)
    assert list(nl.cells) == ["netlist_load", "netlist_pair"]     # sub-cells first
    top = nl.top_cell
    assert top.ports == ["inp", "inn", "outp", "outn", "vbn", "vdd", "vss"]
    m2 = top.instances["XM2"]
    assert (m2.kind, m2.model) == ("nmos", "sky130_fd_pr__nfet_01v8")
    assert m2.pins == {"d": "outn", "g": "inn", "s": "tail", "b": "vss"}
    assert (m2.w, m2.l, m2.nf) == (3.0, 1.5, 2)                     # {w_in}, {l_in} resolved
    assert m2.line == 4
    assert top.instances["XM3"].nf == 1                             # nf defaults to 1
    c1 = top.instances["XC1"]
    assert (c1.model, c1.pins, c1.sizes) == ("sky130_fd_pr__cap_mim_m3_1",
                                             {"top": "outp", "bot": "outn"}, {"w": 10.0, "l": 10.0})
    assert top.instances["XR1"].model == "sky130_fd_pr__res_xhigh_po"
    sub = top.instances["XL1"]
    assert (sub.kind, sub.cell) == ("cell", "netlist_load")
    assert sorted(top.nets["tail"]) == [("XM1", "s"), ("XM2", "s"), ("XM3", "d")]
    assert ("XL1", "outp") in top.nets["outp"]
    assert nl.cells["netlist_load"].instances["XM5"].model == "sky130_fd_pr__pfet_01v8"
    assert topology_params("netlist_pair", CASES) == {"w_in", "l_in", "w_load"}

    out = nl.write(tmp_path / "netlist_pair.spice")
    text = out.read_text()
    assert "XM2 outn inn tail vss sky130_fd_pr__nfet_01v8 w=3 l=1.5 nf=2" in text
    assert "XC1 outp outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in text
    # res_xhigh_po has a third pin, the substrate, tied to the kit's ground net.
    assert "XR1 outp outn vss sky130_fd_pr__res_xhigh_po w=0.35 l=20" in text
    assert "XL1 outp outn vdd vss netlist_load" in text
    assert text.index(".subckt netlist_load") < text.index(".subckt netlist_pair")
    assert text.count(".ends") == 2


def test_command_line(tmp_path, capsys):
    params = tmp_path / "p.json"
    params.write_text('{"params": {"w_in": 3, "l_in": 1.5, "w_load": 8}}')
    out = tmp_path / "x.spice"
    assert main(["--kit", "sky130", "--cell", "netlist_pair", "--netlists", str(CASES),
                 "--params", str(params), "--out", str(out)]) == 0
    assert "sky130_fd_pr__pfet_01v8" in out.read_text()
    assert main(["--kit", "nokit", "--cell", "netlist_pair", "--netlists", str(CASES)]) == 1
    assert "nokit" in capsys.readouterr().err


def test_unknown_kit_names_it():
    with pytest.raises(NetlistError, match="nokit"):
        load("netlist_pair", "nokit", PARAMS, CASES)


def test_garbled_line_names_file_and_line():
    with pytest.raises(NetlistError, match=r"netlist_garbled\.spice:4: .*junk"):
        load("netlist_garbled", "sky130", {}, CASES)


@pytest.mark.parametrize("case,message", [
    ("netlist_ideal_r", r"netlist_ideal_r\.spice:3: R1 is an ideal resistor"),
    ("netlist_vsource", r"netlist_vsource\.spice:4: V1 is a source"),
    ("netlist_unknown_kind", r"netlist_unknown_kind\.spice:3: .*unknown device kind or sub-cell 'nfet'"),
    ("netlist_missing", r"netlist_missing\.spice: file not found"),
    ("netlist_no_ends", r"netlist_no_ends\.spice:2: .*missing \.ends"),
])
def test_bad_topology_fails_naming_file_and_line(case, message):
    with pytest.raises(NetlistError, match=message):
        load(case, "sky130", {}, CASES)


def test_unknown_param_and_bad_sizes_fail():
    with pytest.raises(NetlistError, match=r"netlist_pair\.spice:4: XM2: unknown parameter \{w_in\}"):
        load("netlist_pair", "sky130", {"l_in": 1, "w_load": 8}, CASES)
    with pytest.raises(NetlistError, match=r"netlist_pair\.spice:4: .*must be positive"):
        load("netlist_pair", "sky130", {**PARAMS, "w_in": 0}, CASES)


@pytest.mark.parametrize("line,message", [
    ("XM1 a b vss vss nmos w=1 l=1 m=2", "parameter 'm' is not one of w, l, nf"),
    ("XM1 a b vss nmos w=1 l=1", "nmos takes 4 pins"),
    ("XC1 a b vss mim w=10 l=10", "mim takes 2 pins"),
    ("XM1 a b vss vss nmos w=1u l=1", "a size is a number in um"),
    ("XM1 a b vss vss nmos w=-1 l=1", "must be positive"),
    ("XM1 a b vss vss nmos w=1 l=1 nf=1.5", "nf is a whole number"),
    ("XM1 a b vss vss nmos w=0.6 l=1 nf=2", "below the sky130 minimum"),
    ("M1 a b vss vss nmos w=1 l=1", "every element is an X instance"),
    ("C1 a b 1p", "ideal capacitor"),
    ("I1 a b 1u", "is a source"),
    ("E1 a b a b 2", "is a source"),
    ("B1 a b v=1", "is a source"),
    ("XM1 a b vss vss nmos w=1 l=", "cannot read"),
    ("1XM a b", "cannot read the line"),
])
def test_refused_lines(tmp_path, line, message):
    (tmp_path / "netlist_one.spice").write_text(
        f"* one line under test\n.subckt netlist_one a b vss\n{line}\n.ends netlist_one\n")
    with pytest.raises(NetlistError, match=rf"netlist_one\.spice:3: .*{message}"):
        load("netlist_one", "sky130", {}, tmp_path)


def test_device_line_in_the_kit_length_unit():
    kit = get_kit("sky130")
    inst = Instance("XM1", "nmos", kit.device("nmos"), {"d": "d", "g": "g", "s": "s", "b": "b"},
                    2.0, 0.5, 2)
    print(device_line(inst, kit))
    assert device_line(inst, kit).endswith("w=2 l=0.5 nf=2")
    metres = dataclasses.replace(kit, length_unit="m")
    assert device_line(inst, metres).endswith("w=2u l=0.5u nf=2")
    with pytest.raises(KitError, match="length_unit"):
        device_line(inst, dataclasses.replace(kit, length_unit="mil"))
