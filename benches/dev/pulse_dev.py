"""Net pump charge per comparison against phase error, at the codes the loop uses."""

import argparse
import math
import sys

from benches import blocks, ngspice
from benches import detector_offset as offset

CELLS = offset.CELLS

DELAYS = blocks.PULSE_DELAYS   # the gain windows first, then the outer points
CODES = (15, 37)

# WAVEFORMS
# Saved in each run for the steering drive, the cascode drains and the output current of pump 1.
STEERING = ["up_ot", "up_ob", "up_dt", "up_db", "dn_ot", "dn_ob", "dn_dt", "dn_db", "up_c", "dn_c", "dump",
            "up_s2", "up_s4", "dn_s2", "dn_s4"]
DETECTOR = ["up0", "dn0", "up1", "dn1", "xpfd0.reset", "xpfd0.both_n"]


def waveforms(name):
    return "\n".join(["set wr_singlescale", "set wr_vecnames",
                      "let pump1_out = -i(Vsense1)",
                      f"wrdata {name}_wave.txt pump1_out i(Vhold) "
                      + " ".join(f"v(xpump1.{node})" for node in STEERING) + " "
                      + " ".join(f"v({node})" for node in DETECTOR)])


def check_curve(delays, charges_c):
    if len(delays) != len(charges_c) or len(delays) < 2:
        raise ValueError(f"{len(delays)} delays against {len(charges_c)} charges")
    if len(set(delays)) != len(delays):
        raise ValueError("a delay appears twice")
    if not all(math.isfinite(value) for value in list(delays) + list(charges_c)):
        raise ValueError("non-finite point on the charge curve")


def slopes(delays, charges_c):
    """Slope (A) between each pair of adjacent points, in delay order."""
    check_curve(delays, charges_c)
    points = sorted(zip(delays, charges_c))
    return [(q2 - q1) / (d2 - d1) for (d1, q1), (d2, q2) in zip(points, points[1:])]


def fit_slope(delays, charges_c):
    """Least-squares slope (A) of charge per comparison against delay."""
    check_curve(delays, charges_c)
    count = len(delays)
    mean_d = sum(delays) / count
    mean_q = sum(charges_c) / count
    spread = sum((d - mean_d) ** 2 for d in delays)
    return sum((d - mean_d) * (q - mean_q) for d, q in zip(delays, charges_c)) / spread


def dc_currents(ctx, share, codes):
    """{code: (UP, DN)} DC current (A) of pump 1 with vctrl held, from the pump fit's own decks."""
    hold = share * ctx.vdd
    reads = {}
    for direction in ("up", "dn"):
        segments = [(code, 0, direction) for code in sorted(codes, reverse=True)]
        name = f"dc_{direction}_{round(share * 100):03d}"
        (ctx.workdir / f"{name}.txt").unlink(missing_ok=True)
        ngspice.run(ctx, name, blocks.pump_body(ctx.vdd, hold, segments), blocks.pump_control(name, segments))
        reads.update(blocks.read_pump_run(ctx.workdir / f"{name}.txt", hold, ctx.vdd, segments))
    return {code: (reads[(code, 0, "up")][0], -reads[(code, 0, "dn")][0]) for code in codes}


def main(argv=None):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--share", type=float, default=0.5)
    parser.add_argument("--code", type=int, action="append")
    args, rest = parser.parse_known_args(argv)
    ctx = ngspice.from_environment(CELLS, __file__, rest)
    codes = args.code or list(CODES)
    share = args.share
    hold = share * ctx.vdd
    label = f"{round(share * 100):03d}"

    currents = dc_currents(ctx, share, codes)
    for code in codes:
        up, dn = currents[code]
        print(f"dc_code{code}_at_{label}: up = {up * 1e6:.3f} uA, dn = {dn * 1e6:.3f} uA")

    states = blocks.pulse_states(ctx, [hold] * len(codes), [(code, 0) for code in codes], sense=True)
    for code, state in zip(codes, states):
        name = f"pulse_{code}_{label}"
        per_comparison = blocks.pulse_run(ctx, name, hold, code, 0, state, DELAYS, sense=True, extra=waveforms(name))
        dc = sum(currents[code]) / 2
        print(f"code {code}, {share} VDD, {ctx.name}: DC current {dc * 1e6:.3f} uA")
        for delay, charge in zip(DELAYS, per_comparison):
            print(f"  error {delay * 1e12:+6.1f} ps  charge {charge * 1e15:+.5f} fC")
        ordered = sorted(DELAYS)
        for (low, high), slope in zip(zip(ordered, ordered[1:]), slopes(DELAYS, per_comparison)):
            print(f"  slope {low * 1e12:+6.1f} to {high * 1e12:+6.1f} ps  {slope * 1e6:7.3f} uA  "
                  f"ratio {slope / dc:.3f}")
        gain = blocks.pulse_slope(DELAYS, per_comparison)
        overall = fit_slope(DELAYS, per_comparison)
        near = [(d, q) for d, q in zip(DELAYS, per_comparison) if abs(d) <= 5e-12]
        inner = fit_slope([d for d, _ in near], [q for _, q in near])
        print(f"  gain windows {gain * 1e6:.3f} uA, ratio {gain / dc:.3f}; fit over +-50 ps {overall * 1e6:.3f} uA, "
              f"ratio {overall / dc:.3f}; over +-5 ps {inner * 1e6:.3f} uA, ratio {inner / dc:.3f}")
        print(f"ratio_gain_code{code}_at_{label} = {gain / dc:.4f}")
        print(f"ratio_code{code}_at_{label} = {overall / dc:.4f}")
        print(f"ratio_inner_code{code}_at_{label} = {inner / dc:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"pulse_dev failed: {error}", file=sys.stderr)
        sys.exit(1)
