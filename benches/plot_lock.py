"""Lock transient of a loop run: vctrl and the phase error of each detector."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches import loop  # noqa: E402
from benches import measure  # noqa: E402
from benches import ngspice  # noqa: E402


def phase_errors(time, data, vdd):
    """t(Vk) - t(nearest Rk) for every Vk rising edge, as (times, errors) per detector."""
    result = []
    for k in (0, 90, 180, 270):
        ref = measure.crossings(time, data[f"v(xcore.r{k})"], vdd / 2, "rise")
        fb = measure.crossings(time, data[f"v(xcore.v{k})"], vdd / 2, "rise")
        if len(ref) == 0 or len(fb) == 0:
            raise ValueError(f"detector {k} has no edges")
        nearest = ref[np.clip(np.searchsorted(ref, fb), 1, len(ref) - 1)]
        before = ref[np.clip(np.searchsorted(ref, fb) - 1, 0, len(ref) - 1)]
        pick = np.where(np.abs(fb - before) < np.abs(fb - nearest), before, nearest)
        result.append((fb, fb - pick))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ngspice.ROOT / "build/dev/loop/tt"),
                        help="run folder holding settling.dat")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--label", default="settling run, schematic, tt, loop bench")
    parser.add_argument("--out", default=str(ngspice.ROOT / "doc/plots/lock_transient.png"))
    args = parser.parse_args(argv)

    data = measure.load_wrdata(pathlib.Path(args.run) / "settling.dat")
    time = data["time"]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(time * 1e9, data["v(vctrl)"], lw=0.6)
    top.set_ylabel("vctrl (V)")
    for (edges, error), k in zip(phase_errors(time, data, args.vdd), (0, 90, 180, 270)):
        bottom.plot(edges * 1e9, error * 1e12, ".", ms=1.5, label=f"V{k} - R{k}")
    for ax in (top, bottom):
        ax.axvline(loop.ENABLE * 1e9, color="grey", lw=0.5, ls="--")
        ax.axvspan((time[-1] - loop.HOLD) * 1e9, time[-1] * 1e9, color="0.9")
        ax.grid(alpha=0.3)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylim(-300, 300)
    bottom.legend(fontsize=6, markerscale=4, loc="upper right")
    top.set_title(f"Lock transient, N = 12, double-sampling ({args.label})", fontsize=9)
    figure.tight_layout()
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
