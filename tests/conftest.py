"""Shared test fixtures."""
import json
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from betweenkitsgmc import sizing

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def sizing_data(tmp_path_factory):
    """The SKY130 sizing JSON of build/sizing, or a fresh one where it is missing."""
    path = sizing.SIZING_DIR / "sky130.json"
    if not path.is_file():
        # Size into a temporary folder, as test_sizing does. Without the run cache this takes
        # minutes, and later tests then find its runs cached.
        print("\nno build/sizing/sky130.json: sizing sky130 first")
        path = sizing.write("sky130", tmp_path_factory.mktemp("sizing") / "sky130.json",
                            cache_dir=sizing.SIZING_DIR)
    data = json.loads(path.read_text())
    assert data.get("h1"), f"{path} holds no H1 design"
    return data


@pytest.fixture(scope="session")
def bench_posts():
    """Each bench's post script as signoff/modulator-sky130.toml gives it."""
    config = tomllib.loads((ROOT / "signoff" / "modulator-sky130.toml").read_text())
    posts = {bench["name"]: bench["post"] for bench in config["bench"] if "post" in bench}
    assert {"tune", "hd3"} <= set(posts), f"the configuration gives posts for {sorted(posts)} only"
    return posts


@pytest.fixture(scope="session")
def apply_patch():
    """A function that copies netlists/ into a folder and applies a patch of tests/faults/ to
    the copy; the patch must say in its first lines that it is a deliberate test bug."""
    def apply(patch, work):
        patch = Path(patch)
        head = patch.read_text().splitlines()[:10]
        assert any("deliberate test bug" in line.lower() for line in head), \
            f"{patch} must say in its first lines that it is a deliberate test bug"
        shutil.copytree(ROOT / "netlists", work / "netlists")
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=work,
                              capture_output=True, text=True)
        print(done.stdout, done.stderr)
        assert done.returncode == 0, f"{patch.name} does not apply: {done.stdout} {done.stderr}"
        return work / "netlists"
    return apply


@pytest.fixture(scope="session")
def spec_rows():
    """Every row of signoff/modulator-sky130.toml and its included limits, by name."""
    own = tomllib.loads((ROOT / "signoff" / "modulator-sky130.toml").read_text())
    locked = tomllib.loads((ROOT / own["include"]).read_text())
    return {row["name"]: row for row in locked["spec"] + own.get("spec", [])}


def judge(rows, figures, names):
    """The rows of names that figures fail: a missing figure fails its row."""
    failed = []
    for name in names:
        row = rows[name]
        value = figures.get(row["figure"].split(".", 1)[1])
        if value is None or ("min" in row and value < row["min"]) or ("max" in row and value > row["max"]):
            failed.append(name)
    return failed


@pytest.fixture(scope="session")
def judge_rows(spec_rows):
    """A function: the rows of names that a bench's figures fail."""
    return lambda figures, names: judge(spec_rows, figures, names)


@pytest.fixture(scope="session")
def bind_h1(sizing_data):
    """A function: resonator_h1 bound to SKY130 with the sizing's parameters (changed by
    overrides) from netlist_dir (default netlists/), and the sizing's .param include, both
    written into work. Returns the two paths. With layout_c, as by default, each side of both
    nodes also carries the capacitance to vss that the layout adds (the sizing's
    layout_cap_fF), which the sizing took off the MIM halves: the schematic alone would tune
    about 4 % high, away from the model that the tests hold it to."""
    from betweenkitsgmc.netlist import load

    def bind(work, netlist_dir=None, overrides=None, layout_c=True):
        work.mkdir(parents=True, exist_ok=True)
        params = {**sizing_data["h1"]["design"]["params"], **(overrides or {})}
        net = load("resonator_h1", "sky130", params, netlist_dir=netlist_dir).write(work / "resonator_h1.spice")
        if layout_c:
            added = sizing_data["h1"]["design"]["layout_cap_fF"]
            lines = [f"Clayout{n}{side} {node} vss {added[str(n)]}f"
                     for n, nodes in ((1, ("n1p", "n1n")), (2, ("outp", "outn")))
                     for side, node in zip("pn", nodes)]
            text = net.read_text()
            if text.count(".ends resonator_h1") != 1:
                raise AssertionError(f"{net}: no single .ends resonator_h1")
            net.write_text(text.replace(".ends resonator_h1", "\n".join(lines) + "\n.ends resonator_h1"))
        inc = work / "sky130.param.sp"
        inc.write_text("* sizing parameters\n" + "\n".join(sizing.param_lines(sizing_data)) + "\n")
        return net, inc
    return bind


@pytest.fixture(scope="session")
def run_h1_bench(bench_posts):
    """A function: a bench of benches/ run on the given includes at a sizing point, as
    signoff runs it, with the figures printed."""
    from betweenkitsgmc import benchrun, corners
    from betweenkitsgmc.kits import get_kit

    def run(bench, point, includes, folder, show=()):
        print(f"\nrunning benches/{bench}.sp at {point} in {folder.name}")
        figures = benchrun.run_bench(ROOT / "benches" / f"{bench}.sp",
                                     corners.header(get_kit("sky130"), point), list(includes),
                                     folder, post=bench_posts.get(bench))
        for name in show:
            if name in figures:
                print(f"{folder.name}_{name} = {figures[name]:.6g}")
        return figures
    return run


@pytest.fixture(scope="session")
def extracted_h1(sizing_data):
    """resonator_h1 built into build/ from the sizing and extracted by `signoff extract`, as the
    sign-off run extracts it: the flat netlist's path."""
    from betweenkitsgmc import build, node_cap
    print("\nbuilding resonator_h1 and extracting it with signoff extract")
    build.build("sky130", "resonator_h1")
    return node_cap.extract("sky130")
