"""Development loop at tt, N = 12: any mix of behavioural and transistor cells.

Not a signoff bench. Cells named in --transistor come from spice/, the others from
benches/dev/behavioural/, so blocks can be swapped in one at a time with the loop closed.
"""

import argparse
import sys

from benches import loop
from benches import ngspice

BEHAVIOURAL = ngspice.ROOT / "benches" / "dev" / "behavioural"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistor", default="", help="comma-separated cells taken from spice/, or 'all'")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, help="band code (default: measured when ring_vco is transistor)")
    parser.add_argument("--vctrl", type=float, help="preset control voltage")
    parser.add_argument("--code", type=int, default=loop.CODE_NOMINAL)
    parser.add_argument("--stop", type=float, default=loop.T_STOP)
    args = parser.parse_args(argv)

    chosen = set(loop.CELLS) if args.transistor == "all" else {c for c in args.transistor.split(",") if c}
    unknown = chosen - set(loop.CELLS)
    if unknown:
        parser.error(f"unknown cells: {sorted(unknown)}")
    label = "all" if chosen == set(loop.CELLS) else ("-".join(sorted(chosen)) or "behavioural")
    workdir = ngspice.ROOT / "build" / "dev" / "dev_loop" / label
    workdir.mkdir(parents=True, exist_ok=True)
    corner = ngspice.corners()[args.corner]
    header = workdir / "header.spice"
    header.write_text(ngspice.header_text(corner))
    parts = [(BEHAVIOURAL / "common.inc").read_text()]
    for cell in loop.CELLS:
        folder = ngspice.ROOT / "spice" if cell in chosen else BEHAVIOURAL
        parts.append((folder / f"{cell}.sp").read_text())
    netlist = workdir / "cells.spice"
    netlist.write_text("\n".join(parts))
    ctx = ngspice.Context(corner, header, netlist, workdir)

    band, vctrl, code = args.band, args.vctrl, args.code
    if "ring_vco" in chosen and (band is None or vctrl is None):
        band, kvco, vctrl, _ = loop.ring_sweep(ctx)
        code = loop.pump_code(kvco)
        print(f"ring: band {band}, Kvco {kvco / 1e9:.3f} GHz/V, vctrl {vctrl:.4f} V, code {code}")
    band = 0 if band is None else band
    vctrl = 0.35 if vctrl is None else vctrl
    stop = args.stop
    t_step = min(loop.T_STEP, stop - loop.SETTLE_STEP - loop.HOLD)
    ngspice.run(ctx, "loop", loop.loop_body(ctx.vdd, band, code, vctrl, step_time=t_step, stop=stop),
                loop.loop_control(stop))
    figures = loop.analyse(workdir / "loop.dat", ctx.vdd, t_step=t_step, t_stop=stop)
    for key, value in figures.items():
        print(f"{key}: {value}")
    print(f"run folder: {workdir}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
