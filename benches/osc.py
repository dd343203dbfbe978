import concurrent.futures
import csv
import math
import re
import sys

from benches import ngspice
from model import linear

CELLS = ["ring_vco", "bias_gen", "feedback_divider", "out_buffer"]
BANDS = range(16)
LEVELS = (0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65)
ENDS = (LEVELS[0], LEVELS[-1])
START_BANDS = (0, 15)
START_LEVELS = (0.35, 0.65)
TARGET_LOW = 3.2
TARGET_HIGH = 4.8
TARGETS = (3.2, 4.0, 4.8)
TEMPERATURE_ENDS = (-40.0, 125.0)
PERIODS = 3                   # periods averaged per point
SETTLE_PERIODS = 2
# From both equal-node states the ring swung rail to rail in every guess period from the first, at
# bands 0 and 15 and both ends of the range (start deck with its waveforms, ss_hot, schematic). Six
# periods leave two for a latched ring to fall still ahead of the four that the swing is read over.
START_PERIODS = 6
IMBALANCE = 0.002             # V between the two nodes of a stage at the start

# RUN LENGTH
# The period guess sets only the run length and the time step. A guess far too short makes a
# measure fail, which stops the bench, so a wrong guess can never pass silently.
FASTEST_PERIOD = {"ss": 0.24e-9, "tt": 0.17e-9, "ff": 0.13e-9}   # band 0 at 0.35 VDD
BAND_STEP = {"ss": 0.20, "tt": 0.16, "ff": 0.12}                # period growth per band code
MARGIN = 1.4
# Once a band's ends are measured, its other points need a smaller margin: the middle levels lie
# between the ends, and a temperature end moves a band by less than a quarter.
KNOWN_MARGIN = 1.1
TEMPERATURE_MARGIN = 1.25
# A band's top runs 1.53 to 1.59 times its bottom at every corner (osc, sign-off run of 3178280,
# schematic). The top's run is sized for a top 1.25 times its bottom, which still measures a top
# as slow as its bottom, and a slower one fails a measure. Its time step stays sized by the bottom.
TOP_RISE = 1.25
# 50 steps a period gave 7% fewer points, since the limit below sets most of them, and moved
# slope_dev_max_pct from 20.79 to 21.46% (osc, tt, schematic).
STEPS_PER_PERIOD = 80
# The BSIM-CMG devices stall the time step on vctrl above a limit that moves with the corner. With
# 8 ps the bottom sweep stopped with "timestep too small" in bands 3 to 7 at tt (osc, schematic).
# In the divider_count deck on band 15, 8 ps ran at ss_hot, 6 ps at tt, and only 4 ps at ff_cold
# (schematic). The start check and other benches keep LONGEST_STEP. A sweep deck that stops so
# runs again at the next limit of its process.
LONGEST_STEP = 4e-12
SWEEP_LIMITS = {"ss": (8e-12, LONGEST_STEP), "tt": (6e-12, LONGEST_STEP), "ff": (LONGEST_STEP,)}


def period_guess(ctx, band):
    process = ctx.corner["process"]
    return FASTEST_PERIOD[process] * (1 + BAND_STEP[process] * band) * MARGIN


def time_step(period, longest=LONGEST_STEP):
    return min(period / STEPS_PER_PERIOD, longest)


def held_pins(vdd):
    """n_sel0, n_sel1, fb_reset and r0 held at DC: N = 12, fb_reset and r0 low."""
    lines = []
    for net, level in (("n_sel0", 0), ("n_sel1", vdd), ("fb_reset", 0), ("r0", 0)):
        lines += [f"V{net} {net}_drive 0 {level}", f"R{net} {net}_drive {net} 1k"]
    return lines


def circuit(ctx, band=0, level=None, pins=None):
    """Ring with the feedback divider and the output buffer as its loads.

    level is vctrl as a share of VDD (0.5 when not given), band the bank code, and pins the lines
    that drive n_sel0, n_sel1, fb_reset and r0 (held_pins when not given)."""
    vdd = ctx.vdd
    control = f"{0.5 * vdd}" if level is None else f"{level * vdd:.6f}"
    lines = [
        ".options method=trap",
        f"Vsupply vdd 0 {vdd}",
        "",
        "* CONTROL VOLTAGE AND BAND CODE",
        f"Vcontrol control_drive 0 {control}",
        "Rcontrol control_drive vctrl 1k",
        f"Cfilter vctrl 0 {{0.29p*cap_scale}} ic={control}",
    ]
    for bit in range(4):
        lines += [f"Vband{bit} band{bit}_drive 0 {vdd if band >> bit & 1 else 0}",
                  f"Rband{bit} band{bit}_drive band{bit} 1k"]
    lines += [
        "",
        "* RING AND REAL LOADS",
        "Xring vctrl band0 band1 band2 band3 ck ckb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring_vco",
        "Xdivider ck n_sel0 n_sel1 fb_reset r0 fb fbb qrst vdd 0 feedback_divider",
        "Xbuffer ckb clk_out vdd 0 out_buffer",
        "Cclock_tree clk_out 0 40f",
        "Cfb fb 0 1f",
        "Cfbb fbb 0 1f",
    ]
    lines += held_pins(vdd) if pins is None else ["", *pins]
    for net in ("ck", "ckb", "clk_out", "fb", "fbb", "qrst"):
        lines.append(f"Cwire_{net} {net} 0 {{wire_cap}}")
    return "\n".join(lines) + "\n"


def running_snapshot(vdd):
    """.ic line that starts the ring as a running ring."""
    levels = " ".join(f"v(ph{m})={vdd if m in (0, 5, 6, 7) else 0}" for m in range(8))
    return f".ic {levels}\n"


def band_code(ctx, band):
    return [f"alter vband{bit} dc={ctx.vdd if band >> bit & 1 else 0}" for bit in range(4)]


def point_name(band, level):
    return f"b{band:02d}_l{round(level * 100)}"


# FREQUENCY SWEEP
TEMPERATURE_LINE = re.compile(r"^Doing analysis at TEMP = ([-+0-9.eE]+)", re.MULTILINE)


def check_temperature(log, temp, runs):
    """Every analysis of a temperature-moved deck ran at that temperature."""
    seen = [float(value) for value in TEMPERATURE_LINE.findall(log)]
    if len(seen) != runs or any(abs(value - temp) > 1e-6 for value in seen):
        raise ngspice.SimulationError(f"asked for {runs} runs at {temp} C, the log shows {seen}")


def frequencies(ctx, name, points, temp=None, periods=None, rise=1.0):
    """Frequency in GHz at each (band, level) point, from one deck.

    periods gives each point's expected period in seconds, margin included, and defaults to the
    band's guess. The run holds the periods divided by rise, with the time step of the periods.
    With temp, the deck runs at that temperature through option temp after the corner's header,
    and the log must show it for every run."""
    vdd = ctx.vdd
    half = vdd / 2
    # Every run skips the operating point (uic), which failed with the divider and the bias
    # generator in the deck. The ring starts from a snapshot of a running ring, and the filter
    # capacitor's ic is altered with each level so that vctrl is settled from the first step.
    body = circuit(ctx) + running_snapshot(vdd)
    names = [f"{edge}_{point_name(band, level)}" for band, level in points for edge in ("first", "last")]

    def control(longest):
        lines = [] if temp is None else [f"option temp={temp:g}"]
        current = None
        for band, level in points:
            period = period_guess(ctx, band) if periods is None else periods[band, level]
            # The settling time stays at the band's guess: a ring started from its snapshot needs
            # it whatever its period.
            settle = SETTLE_PERIODS * period_guess(ctx, band)
            stop = settle + (PERIODS + 1.5) * period / rise
            if band != current:
                lines += band_code(ctx, band)
                current = band
            point = point_name(band, level)
            lines += [
                f"alter vcontrol dc={level * vdd:.6f}",
                f"alter cfilter ic={level * vdd:.6f}",
                f"tran {time_step(period, longest):.4g} {stop:.4g} uic",
                f"meas tran first_{point} when v(ph0)={half} rise=1 td={settle:.4g}",
                f"meas tran last_{point} when v(ph0)={half} rise={PERIODS + 1} td={settle:.4g}",
            ]
        return "\n".join(lines)

    limits = SWEEP_LIMITS[ctx.corner["process"]]
    for index, longest in enumerate(limits):
        deck = name if index == 0 else f"{name}_{longest * 1e12:.0f}ps"
        try:
            log = ngspice.run(ctx, deck, body, control(longest))
            break
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or index == len(limits) - 1:
                raise
            print(f"# {deck}: stopped with the time step too small at a {longest * 1e12:.0f} ps limit")
    if temp is not None:
        check_temperature(log, temp, len(points))
    found = ngspice.measures(log, names)
    table = {}
    for band, level in points:
        point = point_name(band, level)
        span = found[f"last_{point}"] - found[f"first_{point}"]
        if span <= 0:
            raise ngspice.SimulationError(f"no period measured at {point}")
        table[band, level] = PERIODS / span / 1e9
    return table


def sweep(ctx):
    """Every band at both ends of the control range, and the bands that reach 3.2 to 4.8 GHz
    at every level."""
    bottom, top = ENDS
    table = frequencies(ctx, "osc_bottom", [(band, bottom) for band in BANDS])
    periods = {(band, top): KNOWN_MARGIN / (table[band, bottom] * 1e9) for band in BANDS}
    table.update(frequencies(ctx, "osc_top", list(periods), periods=periods, rise=TOP_RISE))
    near = [band for band in BANDS if touches_target((table[band, bottom], table[band, top]))]
    periods = {}
    for band in near:
        for level in LEVELS[1:-1]:
            share = (level - bottom) / (top - bottom)
            expected = table[band, bottom] + share * (table[band, top] - table[band, bottom])
            periods[band, level] = KNOWN_MARGIN / (expected * 1e9)
    if periods:
        # every point runs on its own from the snapshot, so the bands split over two decks side by side
        points = list(periods)
        middle = len(points) // 2
        halves = [(tag, half) for tag, half in (("a", points[:middle]), ("b", points[middle:])) if half]
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            for part in pool.map(lambda item: frequencies(ctx, f"osc_slope_{item[0]}", item[1], periods=periods),
                                 halves):
                table.update(part)
    return table


# START FROM EQUAL-NODE STATES
def start_check(ctx):
    """1 when the ring starts from both equal-node states at the extreme bands and levels."""
    vdd = ctx.vdd
    started = True
    for state in (0, 1):
        values = []
        for node in range(8):
            stage = node % 4
            level = vdd if (stage % 2 == 0) != bool(state) else 0.0
            level += IMBALANCE / 2 if node < 4 else -IMBALANCE / 2
            values.append(f"v(ph{node})={level:.4f}")
        body = circuit(ctx) + ".ic " + " ".join(values) + "\n"
        control = []
        names = []
        for band in START_BANDS:
            period = period_guess(ctx, band)
            stop = START_PERIODS * period
            control += band_code(ctx, band)
            for level in START_LEVELS:
                name = f"s{state}_{point_name(band, level)}"
                control += [
                    f"alter vcontrol dc={level * vdd:.6f}",
                    f"alter cfilter ic={level * vdd:.6f}",
                    f"tran {time_step(period):.4g} {stop:.4g} uic",
                ]
                for node in (0, 5):
                    control.append(f"meas tran swing{node}_{name} pp v(ph{node}) "
                                   f"from={stop - 4 * period:.4g} to={stop:.4g}")
                    names.append(f"swing{node}_{name}")
        log = ngspice.run(ctx, f"osc_start{state}", body, "\n".join(control))
        swings = ngspice.measures(log, names)
        # A latched ring leaves its nodes still, a running one swings them nearly rail to rail.
        started = started and all(value > 0.75 * vdd for value in swings.values())
    return 1 if started else 0


# FIGURES
def touches_target(*bands):
    low = min(bottom for bottom, top in bands)
    high = max(top for bottom, top in bands)
    return high >= TARGET_LOW and low <= TARGET_HIGH


def band_ranges(table):
    """Bottom and top of every band, which must rise over the control range."""
    missing = [(band, level) for band in BANDS for level in ENDS if (band, level) not in table]
    if missing:
        raise ngspice.SimulationError(f"no frequency for band and level {missing[0]}")
    ranges = {}
    for band in BANDS:
        bottom, top = table[band, ENDS[0]], table[band, ENDS[1]]
        if not (math.isfinite(bottom) and math.isfinite(top)) or top <= bottom:
            raise ngspice.SimulationError(f"band {band} does not rise with vctrl")
        ranges[band] = (bottom, top)
    return ranges


def slope_deviation(table, band, vdd):
    """Largest departure in percent of the local gain between adjacent levels from the band's mean."""
    missing = [level for level in LEVELS if (band, level) not in table]
    if missing:
        raise ngspice.SimulationError(f"no frequency for band {band} at {missing[0]} VDD")
    mean = (table[band, LEVELS[-1]] - table[band, LEVELS[0]]) / ((LEVELS[-1] - LEVELS[0]) * vdd)
    worst = 0.0
    for low, high in zip(LEVELS, LEVELS[1:]):
        local = (table[band, high] - table[band, low]) / ((high - low) * vdd)
        if not local > 0:
            raise ngspice.SimulationError(f"band {band} does not rise from {low} to {high} VDD")
        worst = max(worst, 100 * abs(local - mean) / mean)
    return worst


def figures(table, vdd):
    ranges = band_ranges(table)

    overlaps = []
    for band in BANDS[:-1]:
        faster, slower = ranges[band], ranges[band + 1]
        if touches_target(faster, slower):
            smaller = min(faster[1] - faster[0], slower[1] - slower[0])
            overlaps.append(100 * (slower[1] - faster[0]) / smaller)

    deviations = [slope_deviation(table, band, vdd) for band in BANDS if touches_target(ranges[band])]

    if not overlaps or not deviations:
        raise ngspice.SimulationError("no band reaches 3.2 to 4.8 GHz")
    return {
        "f_low_ghz": min(table[band, ENDS[0]] for band in BANDS),
        "f_high_ghz": table[0, ENDS[1]],
        "overlap_min_pct": min(overlaps),
        "slope_dev_max_pct": max(deviations),
    }


# TRACKING AFTER CALIBRATION
def chosen_bands(table, targets=TARGETS):
    """Band for each target (GHz) at the calibration temperature, by the most room to both ends."""
    ranges = band_ranges(table)
    bottoms = [ranges[band][0] * 1e9 for band in BANDS]
    tops = [ranges[band][1] * 1e9 for band in BANDS]
    try:
        return {target: linear.headroom_band(bottoms, tops, target * 1e9) for target in targets}
    except ValueError as error:
        raise ngspice.SimulationError(f"band choice: {error}") from None


def room_pct(target, bottom, top):
    """Least distance of the target from either end of a band, in percent of the target."""
    if not (math.isfinite(bottom) and math.isfinite(top)) or top <= bottom:
        raise ngspice.SimulationError(f"band ends {bottom} and {top} GHz do not rise")
    return 100 * min(target - bottom, top - target) / target


def tracking(ends_by_temperature, bands):
    """Room in percent of every target in its chosen band at every temperature, and the least.

    ends_by_temperature maps a temperature to a table of (band, level) frequencies in GHz that
    holds at least the chosen bands at both ends of the control range; bands maps a target in
    GHz to its band."""
    if not ends_by_temperature or not bands:
        raise ngspice.SimulationError("no temperature or no target for the tracking margin")
    rooms = {}
    for temp, table in ends_by_temperature.items():
        for target, band in bands.items():
            try:
                bottom, top = table[band, ENDS[0]], table[band, ENDS[1]]
            except KeyError:
                raise ngspice.SimulationError(f"band {band} not measured at {temp} C") from None
            rooms[target, temp] = room_pct(target, bottom, top)
    return rooms, min(rooms.values())


def moved_temperatures(corner_temp):
    return [temp for temp in TEMPERATURE_ENDS if abs(temp - corner_temp) > 1e-6]


def tracking_run(ctx, table):
    bands = chosen_bands(table)
    points = [(band, level) for band in sorted(set(bands.values())) for level in ENDS]
    ends = {float(ctx.corner["temp"]): table}
    for temp in moved_temperatures(float(ctx.corner["temp"])):
        tag = f"{temp:+.0f}".replace("+", "p").replace("-", "m")
        periods = {point: TEMPERATURE_MARGIN / (table[point] * 1e9) for point in points}
        ends[temp] = frequencies(ctx, f"osc_temp_{tag}", points, temp, periods)
    rooms, least = tracking(ends, bands)
    return bands, ends, rooms, least


def write_table(table, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band"] + [f"f_ghz_at_{level:.2f}_vdd" for level in LEVELS])
        for band in BANDS:
            writer.writerow([band] + [f"{table[band, level]:.5f}" if (band, level) in table else ""
                                      for level in LEVELS])


def write_tracking(bands, ends, rooms, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["target_ghz", "band", "temp_c", "f_ghz_at_0.35_vdd", "f_ghz_at_0.65_vdd", "room_pct"])
        for target, band in bands.items():
            for temp, table in ends.items():
                writer.writerow([target, band, f"{temp:g}", f"{table[band, ENDS[0]]:.5f}",
                                 f"{table[band, ENDS[1]]:.5f}", f"{rooms[target, temp]:.3f}"])


def tracking_name(target, temp):
    return f"tracking_{target:g}ghz_{temp:+.0f}c_pct".replace(".", "p").replace("+", "").replace("-", "m")


def evaluate(ctx):
    # the start check needs nothing of the sweep, so it runs beside it
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as side:
        start = side.submit(start_check, ctx)
        result = swept(ctx)
        result["start_min"] = start.result()
    return result


def swept(ctx):
    table = sweep(ctx)
    write_table(table, ctx.workdir / "tuning.csv")
    result = figures(table, ctx.vdd)
    bands, ends, rooms, least = tracking_run(ctx, table)
    write_tracking(bands, ends, rooms, ctx.workdir / "tracking.csv")
    for target, band in bands.items():
        result[f"tracking_{target:g}ghz_band".replace(".", "p")] = band
    for (target, temp), room in rooms.items():
        result[tracking_name(target, temp)] = room
    result["tracking_margin_min_pct"] = least
    return result


def main():
    ctx = ngspice.from_environment(CELLS, __file__)
    try:
        result = evaluate(ctx)
    except ngspice.SimulationError as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
