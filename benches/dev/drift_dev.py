import argparse
import json
import math
import sys
import time

from benches import ngspice
from benches import osc
from model import linear

CELLS = osc.CELLS
SUPPLY_ENDS = (0.665, 0.735)
BOTTOM, TOP = osc.ENDS
# The landed ring at ff_cold lost 22% of its top between 0.735 V at -40 C and 0.665 V at 125 C
# (osc, signoff sim with --at, e7b9b3e, schematic). A moved point's run is sized for 40% more
# than that, so a candidate that drifts further still measures, and a slower one fails a measure.
MOVED_MARGIN = 1.6
PREDICT_MARGIN = 1.3
# The outer bands' runs are sized for a candidate ring up to 1.5 times slower than the osc bench's
# guess, since a slower ring fails a measure.
OUTER_SLACK = 1.5


# SUPPLY MOVED
def moved(ctx, vdd, tag):
    """The bench's context with the supply at vdd, in a run folder of its own."""
    corner = dict(ctx.corner)
    corner["params"] = dict(ctx.corner["params"])
    corner["vdd"] = vdd
    workdir = ctx.workdir / tag
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(ngspice.header_text(corner))
    return ngspice.Context(corner, header, ctx.netlist, workdir)


def supply_tag(vdd):
    return f"v{round(vdd * 1000)}"


def temperature_tag(temp):
    return f"{temp:+.0f}c".replace("+", "p").replace("-", "m")


# BAND CHOICE ON THE MEASURED BANDS
def predicted_ends(fastest, slowest, bands=osc.BANDS):
    """Bottom and top of every band, with the period linear in the bank code between two bands.

    fastest and slowest are the (bottom, top) frequencies of the first and last of bands."""
    first, last = bands[0], bands[-1]
    ends = {}
    for band in bands:
        share = (band - first) / (last - first)
        ends[band] = tuple(1 / (1 / fast + share * (1 / slow - 1 / fast)) for fast, slow in zip(fastest, slowest))
    return ends


def best_band(ends, target):
    """Band of ends (band to (bottom, top) in GHz) with the most room to both ends, or None."""
    bands = sorted(ends)
    try:
        index = linear.headroom_band([ends[band][0] for band in bands], [ends[band][1] for band in bands], target)
    except ValueError as error:
        if "no band reaches" in str(error):
            return None
        raise ngspice.SimulationError(f"band choice: {error}") from None
    return bands[index]


def nearest_band(ends, target):
    """Band whose nearer end lies closest to the target, for a target that no band holds."""
    return min(ends, key=lambda band: max(ends[band][0] - target, target - ends[band][1]))


def bands_to_measure(measured, target, bands=osc.BANDS):
    """Bands still needed before the choice among the measured bands is the choice among all.

    The room of a target falls away on both sides of its best band, since the ends of the bands
    fall with the bank code, so the best measured band stands once both its neighbours are
    measured."""
    if not measured:
        raise ngspice.SimulationError("no band measured")
    choice = best_band(measured, target)
    centre = nearest_band(measured, target) if choice is None else choice
    needed = [band for band in (centre - 1, centre + 1) if band in bands and band not in measured]
    if choice is None and not needed:
        raise ngspice.SimulationError(f"no band holds {target} GHz over the control range")
    return needed


# MEASUREMENT
def band_ends(ctx, name, bands, expected=None, temp=None, margin=PREDICT_MARGIN):
    """(bottom, top) in GHz of each band over 0.35 to 0.65 of the context's supply.

    expected gives each band's ends in GHz for the run length, and the osc bench's guess serves
    where it is missing."""
    ends = {}
    for level, index, tag in ((BOTTOM, 0, "bottom"), (TOP, 1, "top")):
        points = [(band, level) for band in bands]
        if expected is None:
            periods = {(band, level): OUTER_SLACK * osc.period_guess(ctx, band) if index == 0
                       else osc.KNOWN_MARGIN / (ends[band][0] * 1e9) for band in bands}
            rise = 1.0 if index == 0 else osc.TOP_RISE
        else:
            periods = {(band, level): margin / (expected[band][index] * 1e9) for band in bands}
            rise = 1.0
        table = osc.frequencies(ctx, f"{name}_{tag}", points, temp, periods, rise)
        for band in bands:
            ends.setdefault(band, [None, None])[index] = table[band, level]
    return {band: tuple(pair) for band, pair in ends.items()}


def calibrate(ctx, targets=osc.TARGETS):
    """Each target's band at the context's supply and the corner's temperature, and the bands' ends."""
    outer = (osc.BANDS[0], osc.BANDS[-1])
    measured = band_ends(ctx, "cal_outer", outer)
    guess = predicted_ends(measured[outer[0]], measured[outer[1]])
    wanted = set()
    for target in targets:
        centre = best_band(guess, target)
        centre = nearest_band(guess, target) if centre is None else centre
        wanted |= {band for band in (centre - 1, centre, centre + 1) if band in osc.BANDS}
    step = 0
    while True:
        wanted -= set(measured)
        if wanted:
            measured.update(band_ends(ctx, f"cal_{step}", sorted(wanted), guess))
            step += 1
        wanted = {band for target in targets for band in bands_to_measure(measured, target)}
        if not wanted:
            break
    return {target: best_band(measured, target) for target in targets}, measured


def drift_rooms(base, targets=osc.TARGETS, supplies=SUPPLY_ENDS, temperatures=osc.TEMPERATURE_ENDS):
    """Room of each target, calibrated at each supply end, at the other end and each temperature."""
    rooms = {}
    chosen = {}
    for vcal in supplies:
        cal = moved(base, vcal, supply_tag(vcal))
        bands, measured = calibrate(cal, targets)
        for target, band in bands.items():
            chosen[vcal, target] = (band, measured[band])
        for other in supplies:
            if other == vcal:
                continue
            run = moved(base, other, f"{supply_tag(vcal)}_to_{supply_tag(other)}")
            kept = sorted(set(bands.values()))
            for temp in temperatures:
                ends = band_ends(run, f"held_{temperature_tag(temp)}", kept,
                                 {band: measured[band] for band in kept}, temp, MOVED_MARGIN)
                for target, band in bands.items():
                    rooms[vcal, target, other, temp] = (band, *ends[band], osc.room_pct(target, *ends[band]))
    return chosen, rooms


def least_room(rooms):
    """The least room in percent and its case."""
    if not rooms:
        raise ngspice.SimulationError("no supply drift case")
    case = min(rooms, key=lambda key: rooms[key][-1])
    room = rooms[case][-1]
    if not math.isfinite(room):
        raise ngspice.SimulationError(f"room of case {case} is not a number")
    return room, case


def report(chosen, rooms):
    lines = []
    for (vcal, target), (band, (bottom, top)) in sorted(chosen.items()):
        lines.append(f"cal {vcal:.3f} V, {target:g} GHz: band {band}, {bottom:.3f} to {top:.3f} GHz")
    for (vcal, target, other, temp), (band, bottom, top, room) in sorted(rooms.items()):
        lines.append(f"cal {vcal:.3f} V, {target:g} GHz, band {band} at {other:.3f} V and {temp:g} C: "
                     f"{bottom:.3f} to {top:.3f} GHz, room {room:+.2f}%")
    room, case = least_room(rooms)
    lines.append(f"supply_drift_min_pct = {room:.4g}")
    lines.append(f"worst case = calibrated at {case[0]:.3f} V, {case[1]:g} GHz, at {case[2]:.3f} V and {case[3]:g} C")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ring", help="another ring_vco netlist in place of spice/ring_vco.sp")
    parser.add_argument("--tag", default="")
    parser.add_argument("--osc", action="store_true", help="the osc bench's figures in place of the drift")
    parser.add_argument("--slower", type=float, default=1.0,
                        help="osc's fastest-period guess times this, for a ring slower than the landed one")
    args = parser.parse_args(argv)
    osc.FASTEST_PERIOD = {process: args.slower * period for process, period in osc.FASTEST_PERIOD.items()}
    workdir = ngspice.ROOT / "build" / "dev" / "drift_dev" / f"{args.corner}{args.tag}"
    ctx = ngspice.from_environment(CELLS, __file__, ["--corner", args.corner, "--workdir", str(workdir)])
    if args.ring:
        landed = (ngspice.ROOT / "spice" / "ring_vco.sp").read_text()
        text = ctx.netlist.read_text()
        if landed not in text:
            raise ngspice.SimulationError("the cell netlist does not hold spice/ring_vco.sp")
        ctx.netlist.write_text(text.replace(landed, open(args.ring).read()))
    start = time.time()
    if args.osc:
        for name, value in osc.evaluate(ctx).items():
            print(f"{name} = {value:.4g}")
        print(f"wall time = {time.time() - start:.0f} s")
        return 0
    chosen, rooms = drift_rooms(ctx)
    lines = report(chosen, rooms)
    lines.append(f"wall time = {time.time() - start:.0f} s")
    print("\n".join(lines))
    with open(workdir / "drift.json", "w") as handle:
        json.dump({"chosen": {f"{vcal}_{target}": [band, *ends] for (vcal, target), (band, ends) in chosen.items()},
                   "rooms": {"_".join(f"{part:g}" for part in key): value for key, value in rooms.items()}},
                  handle, indent=1)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ngspice.SimulationError as error:
        print(f"drift_dev failed: {error}", file=sys.stderr)
        sys.exit(1)
