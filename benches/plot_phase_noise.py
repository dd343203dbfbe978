"""Output phase noise by source and in total, from the noise estimate of the model bench's worst corner."""

import argparse
import json
import math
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
KEYS = ("corner", "run", "offsets_hz", "l_dbc_hz_by_source", "l_dbc_hz_total", "by_source_ps", "rj_ps",
        "ring_included", "carrier_hz")


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no noise estimate {path}; the model bench writes it in its run folder")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not valid JSON ({error})") from None
    for key in KEYS:
        if key not in data:
            raise ValueError(f"{path} has no {key}")
    if not data["ring_included"]:
        raise ValueError(f"{path} leaves the ring out")
    rj = data["rj_ps"]
    if not isinstance(rj, (int, float)) or not math.isfinite(rj) or rj <= 0:
        raise ValueError(f"{path} has rj_ps = {rj!r}")
    missing = set(data["by_source_ps"]) ^ set(data["l_dbc_hz_by_source"])
    if missing:
        raise ValueError(f"{path} has no curve or no figure for {sorted(missing)[0]}")
    return data


def worst(results):
    """The result with the largest rj_ps."""
    if not results:
        raise ValueError("no noise estimate given")
    return max(results, key=lambda data: data["rj_ps"])


def draw(data, out):
    offsets = np.asarray(data["offsets_hz"])
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, level in data["l_dbc_hz_by_source"].items():
        label = f"{LABELS.get(name, name)}, {data['by_source_ps'][name]:.3f} ps"
        axes.semilogx(offsets, level, lw=0.9, label=label)
    axes.semilogx(offsets, data["l_dbc_hz_total"], color="black", lw=1.6, label=f"total, {data['rj_ps']:.3f} ps")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6, loc="lower left")
    axes.set_title(f"Output phase noise by source, estimate (model, {data['corner']}, "
                   f"{data['carrier_hz'] / 1e9:.1f} GHz, N = 12)\nrun {data['run']}", fontsize=8)
    figure.tight_layout()
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", nargs="+", help="noise.json of the model bench at each corner")
    parser.add_argument("--out", default=str(ngspice.ROOT / "doc/plots/phase_noise.png"))
    args = parser.parse_args(argv)
    try:
        data = worst([load(path) for path in args.results])
    except ValueError as error:
        print(f"plot_phase_noise failed: {error}", file=sys.stderr)
        return 1
    draw(data, args.out)
    print(f"wrote {args.out} from {data['run']} ({data['corner']}, rj_ps = {data['rj_ps']:.4f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
