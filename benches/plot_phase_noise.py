"""Output phase noise by source and in total, from the JSON of a loop_noise run."""

import argparse
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches import ngspice  # noqa: E402

LABELS = {"ring": "ring", "pumps": "pumps", "filter_r": "loop filter R", "ref_buffer": "ref_buffer",
          "quad_divider": "quad_dividers", "pfd": "PFDs", "feedback_divider": "feedback toggle",
          "out_buffer": "out_buffer"}


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no loop_noise result {path}; run python3 -m benches.loop_noise first")
    data = json.loads(path.read_text())
    for key in ("corner", "offsets_hz", "l_dbc_hz_by_source", "l_dbc_hz_total", "by_source_ps", "rj_ps",
                "ring_included", "carrier_hz"):
        if key not in data:
            raise ValueError(f"{path} has no {key}")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("result", nargs="?", default=str(ngspice.ROOT / "build/dev/loop_noise/tt/loop_noise.json"))
    parser.add_argument("--out", default=str(ngspice.ROOT / "doc/plots/phase_noise.png"))
    args = parser.parse_args(argv)
    try:
        data = load(args.result)
    except ValueError as error:
        print(f"plot_phase_noise failed: {error}", file=sys.stderr)
        return 1

    offsets = np.asarray(data["offsets_hz"])
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, level in data["l_dbc_hz_by_source"].items():
        label = f"{LABELS.get(name, name)}, {data['by_source_ps'][name]:.3f} ps"
        axes.semilogx(offsets, level, lw=0.9, label=label)
    total = "total" if data["ring_included"] else "sum of these"
    axes.semilogx(offsets, data["l_dbc_hz_total"], color="black", lw=1.6, label=f"{total}, {data['rj_ps']:.3f} ps")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6, loc="lower left")
    scope = "" if data["ring_included"] else ", ring not included"
    axes.set_title(f"Output phase noise by source, estimate (model from .noise, {data['corner']}, "
                   f"{data['carrier_hz'] / 1e9:.1f} GHz{scope})", fontsize=8)
    figure.tight_layout()
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
