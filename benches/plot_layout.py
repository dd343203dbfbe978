"""Generates doc/plots/logic_layout.png from the routed GDS of the flow bench (`make layout-plot`)."""

import argparse
import os
import pathlib
import sys

import klayout.db
import klayout.lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "plots" / "logic_layout.png"
GDS = ROOT / "build" / "flow" / "flow" / "results" / "asap7" / "hueds" / "base" / "6_final.gds"
SIZE = 640     # pixels a side; keeps the PNG well under 200 kB


def draw(gds, output, layer_properties):
    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(output), SIZE, SIZE)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=str(GDS))
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args(argv)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    layer_properties = pathlib.Path(flow_home) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (pathlib.Path(args.gds), layer_properties):
        if not path.is_file():
            print(f"{path} is missing; `make flow` writes the GDS", file=sys.stderr)
            return 1
    draw(args.gds, args.out, layer_properties)
    size = pathlib.Path(args.out).stat().st_size
    print(f"wrote {args.out} ({size / 1024:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
