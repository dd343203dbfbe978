import csv
import re
import sys

from benches import ngspice, osc

CELLS = osc.CELLS
SUPPLY_ENDS = (0.665, 0.735)
# At ff_cold band 6 ran 0.78 to 0.84 times slower at 0.665 V and 125 C than at 0.735 V and -40 C
# (osc with --at, e7b9b3e, schematic), so a moved point is run for a band up to 1.4 times slower,
# and its time step is sized for one up to 1.3 times faster.
SLOWER = 1.4
FASTER = 1.3
# The bottom guesses hold for the corner's own supply, and at ff_cold the ring runs up to 20%
# slower at 0.665 V, so the bottom runs below the corner's supply are stretched.
LOW_END_SLOWER = 1.25
# The calibration tables only choose the bands. At 40 steps a period the band ends read 0.0 to
# 0.33% lower than at 80 (ff_cold at 0.735 V, schematic), and their first period after the snapshot
# is read, which runs up to 0.17% slow. The moved runs, whose rooms are the figures, take 64 steps
# and leave the first period out as the osc bench does.
CALIBRATION_STEPS = 40
MOVED_STEPS = 64
VDD_PARAM = re.compile(r"^(\.param\b.*?\bvdd\s*=\s*)[-+0-9.eE]+", re.IGNORECASE | re.MULTILINE)


def supply_tag(vdd):
    return f"{vdd:.3f}v".replace(".", "p")


def temperature_tag(temp):
    return f"{temp:+.0f}c".replace("+", "").replace("-", "m")


def at_supply(ctx, vdd):
    """The corner's process, passives and temperature at another supply."""
    if abs(vdd - ctx.vdd) < 1e-9:
        return ctx
    text, count = VDD_PARAM.subn(lambda match: f"{match.group(1)}{vdd}", ctx.header.read_text())
    if count == 0:
        text = text.rstrip("\n") + f"\n.param vdd={vdd}\n"
    header = ctx.workdir / f"header_{supply_tag(vdd)}.spice"
    header.write_text(text)
    corner = dict(ctx.corner, vdd=vdd)
    return ngspice.Context(corner, header, ctx.netlist, ctx.workdir)


def other_end(vdd):
    others = [end for end in SUPPLY_ENDS if abs(end - vdd) > 1e-9]
    if len(others) != 1:
        raise ngspice.SimulationError(f"{vdd} V is not a supply end")
    return others[0]


# FIGURES
def drift_rooms(calibrations, moved, targets=osc.TARGETS):
    """Room in percent of every target in the band chosen at one supply end, measured at the other.

    calibrations maps a calibration supply to its table of (band, level) frequencies in GHz with
    every band at both ends of the control range; moved maps (calibration supply, temperature)
    to a table holding at least the chosen bands at both ends, measured at the other supply.
    Returns the bands chosen, the rooms keyed by (calibration supply, target, temperature) and
    the least room."""
    if not calibrations:
        raise ngspice.SimulationError("no calibration table for the supply drift")
    bands, rooms = {}, {}
    for vcal, table in calibrations.items():
        chosen = osc.chosen_bands(table, targets)
        for temp in osc.TEMPERATURE_ENDS:
            if (vcal, temp) not in moved:
                raise ngspice.SimulationError(f"no run at {temp:g} C after calibration at {vcal} V")
            ends = moved[vcal, temp]
            for target, band in chosen.items():
                bands[vcal, target] = band
                try:
                    bottom, top = ends[band, osc.ENDS[0]], ends[band, osc.ENDS[1]]
                except KeyError:
                    raise ngspice.SimulationError(f"band {band} not measured at {temp:g} C after "
                                                  f"calibration at {vcal} V") from None
                rooms[vcal, target, temp] = osc.room_pct(target, bottom, top)
    return bands, rooms, min(rooms.values())


def case_name(vcal, target, temp):
    return f"supply_cal_{supply_tag(vcal)}_{target:g}ghz_{temperature_tag(temp)}_pct".replace(".", "p")


def write_cases(bands, moved, rooms, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vcal_v", "target_ghz", "band", "vdd_v", "temp_c",
                         "f_ghz_at_0.35_vdd", "f_ghz_at_0.65_vdd", "room_pct"])
        for (vcal, target, temp), room in rooms.items():
            band = bands[vcal, target]
            ends = moved[vcal, temp]
            writer.writerow([f"{vcal:.3f}", f"{target:g}", band, f"{other_end(vcal):.3f}", f"{temp:g}",
                             f"{ends[band, osc.ENDS[0]]:.5f}", f"{ends[band, osc.ENDS[1]]:.5f}", f"{room:.3f}"])


# RUNS
def moved_run(ctx, table, bands, vcal, temp):
    """The chosen bands at both ends of the control range, at the other supply end and temp."""
    points = [(band, level) for band in sorted(set(bands.values())) for level in osc.ENDS]
    periods = {point: SLOWER / (table[point] * 1e9) for point in points}
    fastest = {point: 1 / (FASTER * table[point] * 1e9) for point in points}
    name = f"supply_cal_{supply_tag(vcal)}_{temperature_tag(temp)}"
    return osc.frequencies(at_supply(ctx, other_end(vcal)), name, points, temp, periods,
                           shortest=fastest, steps=MOVED_STEPS)


def evaluate(ctx):
    calibrations, moved = {}, {}
    for vcal in SUPPLY_ENDS:
        slower = LOW_END_SLOWER if vcal < ctx.vdd - 1e-9 else 1.0
        table = osc.end_table(at_supply(ctx, vcal), f"supply_cal_{supply_tag(vcal)}", slower,
                              CALIBRATION_STEPS, skipped=0)
        osc.write_table(table, ctx.workdir / f"tuning_{supply_tag(vcal)}.csv")
        calibrations[vcal] = table
        bands = osc.chosen_bands(table)
        for temp in osc.TEMPERATURE_ENDS:
            moved[vcal, temp] = moved_run(ctx, table, bands, vcal, temp)
    bands, rooms, least = drift_rooms(calibrations, moved)
    write_cases(bands, moved, rooms, ctx.workdir / "supply.csv")

    result = {}
    for (vcal, target), band in bands.items():
        result[f"supply_cal_{supply_tag(vcal)}_{target:g}ghz_band".replace(".", "p")] = band
    for (vcal, target, temp), room in rooms.items():
        result[case_name(vcal, target, temp)] = room
    result["supply_margin_min_pct"] = least
    return result


def main(argv=None):
    ctx = ngspice.from_environment(CELLS, __file__, argv)
    try:
        result = evaluate(ctx)
    except ngspice.SimulationError as error:
        print(f"supply_drift: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
