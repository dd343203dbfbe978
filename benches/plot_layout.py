"""Generates doc/plots/logic_layout.png from the routed GDS of the flow bench (`make layout-plot`)."""

import argparse
import pathlib
import sys

import klayout.lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "plots" / "logic_layout.png"
GDS = ROOT / "build" / "flow" / "flow" / "results" / "asap7" / "hueds" / "base" / "6_final.gds"
SIZE = 640     # pixels a side; keeps the PNG well under 200 kB

# routing metals of the asap7 GDS, drawn solid; everything below M1 is left out
METALS = (
    ("M1", 19, "#9e9e9e"),
    ("M2", 20, "#1f77b4"),
    ("M3", 30, "#d62728"),
    ("M4", 40, "#2ca02c"),
    ("M5", 50, "#9467bd"),
    ("M6", 60, "#ff7f0e"),
    ("M7", 70, "#8c564b"),
)


def draw(gds, output):
    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, layer, color in METALS:
        properties = klayout.lay.LayerProperties()
        properties.name = name
        properties.source = f"{layer}/0@1"
        properties.fill_color = int(color[1:], 16)
        properties.frame_color = int(color[1:], 16)
        properties.dither_pattern = 0
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(output), SIZE, SIZE)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=str(GDS))
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args(argv)
    if not pathlib.Path(args.gds).is_file():
        print(f"{args.gds} is missing; `make flow` writes it", file=sys.stderr)
        return 1
    draw(args.gds, args.out)
    size = pathlib.Path(args.out).stat().st_size
    print(f"wrote {args.out} ({size / 1024:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
