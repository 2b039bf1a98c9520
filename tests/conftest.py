"""Shared test fixtures."""
import json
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
