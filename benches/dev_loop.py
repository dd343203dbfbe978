"""Development loop at tt, N = 12: any mix of behavioural and transistor cells.

Not a signoff bench. Cells named in --transistor come from spice/, the others from
benches/dev/behavioural/, so blocks can be swapped in one at a time with the loop closed.
"""

import argparse
import sys

from benches import loop
from model import linear
from benches import measure
from benches import ngspice

BEHAVIOURAL = ngspice.ROOT / "benches" / "dev" / "behavioural"
RAMP = 5e-9              # supply and pins
RELEASE = 36e-9          # after the bias start-up of the transistor bias_gen
ENABLE = 40e-9
STOP = 360e-9


def body(vdd, band, code, vctrl, stop):
    n_sel = {8: (0, 0), 10: (1, 0), 12: (0, 1)}[loop.N]
    pins = {f"band{k}": b for k, b in enumerate(loop.bits(band, 4))}
    pins.update({f"pump_code{k}": b for k, b in enumerate(loop.bits(code, 6))})
    pins.update({"pump_x2": 0, "pump2_en": 1, "n_sel0": n_sel[0], "n_sel1": n_sel[1],
                 "preset_en": 0, "preset_sel0": 0, "preset_sel1": 0})
    lines = [f".include {loop.CORE}",
             f"Vsupply vdd 0 PWL(0 0 {RAMP:.3e} {vdd})",
             f"Vref ref_src 0 {loop.pwl_clock(loop.reference_edges(stop), vdd)}",
             "Rref ref_src ref_in 100"]
    for name, level in pins.items():
        lines += [f"V{name} {name}_src 0 PWL(0 0 {RAMP:.3e} {vdd * level:.4f})", f"R{name} {name}_src {name} 1k"]
    lines += [f"Vfb_reset fb_reset_src 0 PWL(0 0 {RAMP:.3e} {vdd} {RELEASE:.4e} {vdd} {RELEASE + 40e-12:.4e} 0)",
              "Rfb_reset fb_reset_src fb_reset 1k"]
    for k in range(4):
        lines += [f"Vpfd_en{k} pfd_en{k}_src 0 {loop.pwl_step(ENABLE, vdd)}", f"Rpfd_en{k} pfd_en{k}_src pfd_en{k} 1k"]
    lines += ["Xcore vdd 0 ref_in clk_out clk_ref clk_fb overlap band0 band1 band2 band3",
              "+ pump_code0 pump_code1 pump_code2 pump_code3 pump_code4 pump_code5 pump_x2",
              "+ pfd_en0 pfd_en1 pfd_en2 pfd_en3 pump2_en n_sel0 n_sel1 fb_reset",
              "+ preset_en preset_sel0 preset_sel1 vctrl hueds_core",
              f"Cload clk_out 0 {loop.LOAD}", "Cref_logic clk_ref 0 2f", "Cfb_logic clk_fb 0 2f",
              "Coverlap_logic overlap 0 2f",
              f".ic v(vctrl)={vctrl:.5f} v(xcore.xfilter.cz)={vctrl:.5f}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistor", default="", help="comma-separated cells taken from spice/, or 'all'")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=0, help="band code")
    parser.add_argument("--vctrl", type=float, default=0.35, help="preset control voltage")
    parser.add_argument("--code", type=int, default=linear.CODE_NOMINAL)
    parser.add_argument("--stop", type=float, default=STOP)
    args = parser.parse_args(argv)

    chosen = set(loop.CELLS) if args.transistor == "all" else {c for c in args.transistor.split(",") if c}
    unknown = chosen - set(loop.CELLS)
    if unknown:
        parser.error(f"unknown cells: {sorted(unknown)}")
    if args.stop <= ENABLE + loop.HOLD:
        parser.error(f"--stop must exceed {(ENABLE + loop.HOLD) * 1e9:.0f} ns")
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

    probes = " ".join(f"v({p})" for p in loop.PROBES)
    control = "\n".join([f"save {probes}", f"tran 1p {args.stop:.6e} 0 2e-12 uic",
                         "set wr_singlescale", "set wr_vecnames", f"wrdata loop.dat {probes}"])
    ngspice.run(ctx, "loop", body(ctx.vdd, args.band, args.code, args.vctrl, args.stop), control)
    data = measure.load_wrdata(workdir / "loop.dat")
    time = data["time"]
    start, stop = time[-1] - loop.HOLD, time[-1]
    ref, fb = loop.detector_edges(data, ctx.vdd)
    ref_clock = measure.crossings(time, data["v(ref_in)"], ctx.vdd / 2, "rise")
    fb_clock = measure.crossings(time, data["v(clk_fb)"], ctx.vdd / 2, "rise")
    locked, drift, missing = measure.lock_check(ref_clock, fb_clock, start, stop)
    print(f"locked: {int(locked)}, drift {drift * 1e12:.2f} ps, missing cycles {missing}")
    print(f"static phase error: {measure.static_phase_error(ref, fb, start, stop) * 1e12:.1f} ps")
    print(f"run folder: {workdir}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"dev_loop failed: {error}", file=sys.stderr)
        sys.exit(1)
