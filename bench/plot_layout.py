import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "layout/clock_path.tcl"

# sky130 drawing layers, lowest first
LAYERS = [
    ((64, 20), "nwell", 0xd8d8ff),
    ((65, 20), "diff", 0x3cb43c),
    ((66, 20), "poly", 0xe03030),
    ((67, 20), "li1", 0xa0a0ff),
    ((68, 20), "met1", 0x2848ff),
    ((69, 20), "met2", 0xd040d0),
    ((70, 20), "met3", 0x20c0c0),
    ((71, 20), "met4", 0x909090),
]


def render(gds, image, width, height):
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.max_hier()
    view.clear_layers()
    layout = view.cellview(0).layout()
    for (layer, datatype), name, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1 if name in ("met2", "met3", "met4") else 0
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(image), width, height)
    return layout.top_cell().dbbox()


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build/layout/clock_path.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/clock_path_layout.png"))
    args = parser.parse_args(argv)

    gds = Path(args.gds)
    if not gds.is_file():
        sys.exit(f"{gds} not found; build the layout with {SCRIPT} first")
    raw = Path(args.out).with_suffix(".raw.png")
    box = render(gds, raw, 2400, 800)

    figure, axes = plt.subplots(figsize=(12, 4.6), dpi=100)
    axes.imshow(plt.imread(raw))
    axes.set_axis_off()
    axes.set_title(f"clock_path, {box.width():.1f} x {box.height():.1f} um, drawn by {SCRIPT}", fontsize=11)
    figure.tight_layout()
    figure.savefig(args.out)
    raw.unlink()


if __name__ == "__main__":
    main()
