"""Layout pictures."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]

# fill colours of the layers shown, bottom up
COLOURS = {
    "nwell": 0x3a5f3a, "diff": 0x2e8b57, "tap": 0x8fbc8f, "poly": 0xd03030, "li": 0x9370db,
    "m1": 0x4169e1, "m2": 0xdaa520, "m3": 0x20b2aa, "capm": 0xff8c00, "m4": 0xc71585,
}


def render(kit, gds: Path, png: Path, width: int = 900) -> Path:
    """Draw the GDS's top cell to a PNG, one colour a layer, the box fitted to the picture."""
    import klayout.db as kdb
    import klayout.lay as klay
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no layout to draw")
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    for role, colour in COLOURS.items():
        layer, datatype = kit.layer(role)
        if layout.find_layer(layer, datatype) is None:
            continue
        props = klay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = role
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png


def main(argv=None) -> int:
    from ..kits import get_kit, KitError
    ap = argparse.ArgumentParser(prog="python -m betweenkitsgmc.views.picture")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--cell", required=True)
    a = ap.parse_args(argv)
    try:
        kit = get_kit(a.kit)
        gds = ROOT / "build" / "gds" / kit.name / f"{a.cell}.gds"
        png = render(kit, gds, ROOT / "build" / "pictures" / kit.name / f"{a.cell}.png")
    except (KitError, FileNotFoundError) as e:
        print(f"picture: {e}", file=sys.stderr)
        return 1
    print(f"picture = {png.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
