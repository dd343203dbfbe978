import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benches import osc  # noqa: E402
from benches import ngspice  # noqa: E402

OUTPUT = ngspice.ROOT / "doc" / "plots" / "tuning_curves.png"


def read_table(folder):
    path = pathlib.Path(folder) / "tuning.csv"
    if not path.exists():
        raise ngspice.SimulationError(f"no tuning table in {folder}")
    table = {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) != len(osc.BANDS) + 1:
        raise ngspice.SimulationError(f"{path} holds {len(rows) - 1} bands, not {len(osc.BANDS)}")
    for row in rows[1:]:
        if len(row) != len(osc.LEVELS) + 1:
            raise ngspice.SimulationError(f"short row in {path}: {row}")
        band = int(row[0])
        # a band far from 3.2 to 4.8 GHz is measured at the ends of the control range alone
        for level, value in zip(osc.LEVELS, row[1:]):
            if value or level in osc.ENDS:
                table[band, level] = float(value)
    return table


def plot(table, vdd, path, run="osc bench"):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=110)
    colors = plt.get_cmap("viridis")
    for band in osc.BANDS:
        levels = [level for level in osc.LEVELS if (band, level) in table]
        axes.plot([level * vdd for level in levels], [table[band, level] for level in levels], marker="o", markersize=3,
                  linewidth=1, color=colors(band / (len(osc.BANDS) - 1)), label=str(band))
    axes.axhspan(osc.TARGET_LOW, osc.TARGET_HIGH, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"ring_vco tuning curves, schematic at tt\n{run}", fontsize=9)
    axes.legend(title="band", fontsize=6, title_fontsize=7, ncol=2, loc="center left",
                bbox_to_anchor=(1.0, 0.5))
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the ring tuning curves at tt.")
    parser.add_argument("run_folder", nargs="?", help="osc run folder at tt to read instead of simulating")
    args, rest = parser.parse_known_args()
    try:
        if args.run_folder:
            table = read_table(args.run_folder)
            vdd = ngspice.corners()["tt"]["vdd"]
        else:
            ctx = ngspice.from_environment(osc.CELLS, "plot_tuning", ["--corner", "tt"] + rest)
            table = osc.sweep(ctx)
            vdd = ctx.vdd
    except ngspice.SimulationError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    folder = str(args.run_folder or "")
    plot(table, vdd, OUTPUT, f"run {folder[folder.find('build/'):]}" if "build/" in folder else "osc sweep, tt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
