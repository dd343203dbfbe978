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
# Every run starts from a running snapshot with vctrl driven through 50 Ohm. With the 1 kOhm
# source the footers' start-up kick on vctrl took 290 ps to die away, and band 0 at 0.65 VDD still
# ran 0.28% slow where the bench read it (osc decks of 14 periods, tt, schematic). Through 50 Ohm
# the first whole period of band 0 at 0.35 VDD still came out 0.17% slow at ss_hot and the second
# 0.06%, while band 15 was settled from the first (ss_hot), so the first period is left out.
SKIPPED_PERIODS = 1
PERIODS = 1                   # periods read per point
START_SLACK = 1.4             # the first rising edge comes within 1.3 periods of the start
CONTROL_SOURCE = 50           # Ohm
# From both equal-node states the ring swung rail to rail in every guess period from the first, at
# bands 0 and 15 and both ends of the range (start deck with its waveforms, ss_hot, schematic). Two
# guess periods let a latched ring fall still, and the swing is read over the third.
START_PERIODS = 3
START_STEPS = 40              # a swing is read, not a period
IMBALANCE = 0.002             # V between the two nodes of a stage at the start

# RUN LENGTH
# A point's run is sized for the longest period it may have, and its step for the shortest. A
# guess far too short makes a measure fail, which stops the bench, so a wrong guess can never
# pass silently.
FASTEST_PERIOD = {"ss": 0.24e-9, "tt": 0.17e-9, "ff": 0.13e-9}   # band 0 at 0.35 VDD
BAND_STEP = {"ss": 0.20, "tt": 0.16, "ff": 0.12}                # period growth per band code
MARGIN = 1.4
# The guesses run 1.05 to 1.29 times the bottoms measured at the three corners (osc, e7b9b3e,
# schematic).
GUESS_SPREAD = 1.3
# Once a band's ends are measured, its other points need a smaller margin. The middle levels lie
# within 1% of the straight line between the ends, and a temperature end moves a band by less
# than a quarter.
KNOWN_MARGIN = 1.1
LEVEL_MARGIN = 1.05
TEMPERATURE_MARGIN = 1.25
# A band's top ran 1.53 to 1.59 times its bottom with the first footer (osc, sign-off run of 3178280,
# schematic), and runs 1.74 to 1.82 times with the footer on vctrl (osc, fdbe222). The top's run is
# sized for a top only 1.25 times its bottom, and a slower one fails a measure. Its time step is
# sized for a top 1.6 times its bottom, so the fastest tops now get about 71 steps a period.
TOP_RISE = 1.25
TOP_RISE_MOST = 1.6
# Every point gets at least 80 steps of its own period. A run of 14 periods moved by 0.04 to 0.06%
# from 80 to 160 steps, and by 0.1 to 0.2% at 40, with 0.02% from one period to the next (osc
# decks, tt, schematic). The slope figure needs nearly the same steps a period at every level,
# since 0.2% at one level moves it by about 3 points.
STEPS_PER_PERIOD = 80
# The BSIM-CMG devices stall the time step on vctrl above a limit that moves with the corner. With
# 8 ps the bottom sweep stopped with "timestep too small" in bands 3 to 7 at tt (osc, schematic).
# In the divider_count deck on band 15, 8 ps ran at ss_hot, 6 ps at tt, and only 4 ps at ff_cold
# (schematic). A deck that stops so runs again at the next limit of its process.
LONGEST_STEP = 4e-12
SWEEP_LIMITS = {"ss": (8e-12, LONGEST_STEP), "tt": (6e-12, LONGEST_STEP), "ff": (LONGEST_STEP,)}


def period_guess(ctx, band):
    process = ctx.corner["process"]
    return FASTEST_PERIOD[process] * (1 + BAND_STEP[process] * band) * MARGIN


def time_step(period, longest=LONGEST_STEP, steps=STEPS_PER_PERIOD):
    return min(period / steps, longest)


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


def run_limited(ctx, name, body, control):
    """Log of a deck run at the first step limit of its process under which it runs through.

    control gives the control text for a step limit."""
    limits = SWEEP_LIMITS[ctx.corner["process"]]
    for index, longest in enumerate(limits):
        deck = name if index == 0 else f"{name}_{longest * 1e12:.0f}ps"
        try:
            return ngspice.run(ctx, deck, body, control(longest))
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or index == len(limits) - 1:
                raise
            print(f"# {deck}: stopped with the time step too small at a {longest * 1e12:.0f} ps limit")
    raise ngspice.SimulationError(f"{name}: no step limit to run at")


def frequencies(ctx, name, points, temp=None, periods=None, rise=1.0, shortest=None,
                steps=STEPS_PER_PERIOD, skipped=SKIPPED_PERIODS):
    """Frequency in GHz at each (band, level) point, from one deck.

    periods gives each point's longest expected period in seconds, margin included, and defaults
    to the band's guess; the run holds the periods divided by rise. shortest gives each point's
    shortest expected period, which sets the time step with steps to a period; it defaults to the
    guess over its spread, or to periods where those are given. The first skipped periods after
    the snapshot are left out. With temp, the deck runs at that
    temperature through option temp after the corner's header, and the log must show it for every
    run."""
    vdd = ctx.vdd
    half = vdd / 2
    # Every run skips the operating point (uic), which failed with the divider and the bias
    # generator in the deck. The ring starts from a snapshot of a running ring, and the filter
    # capacitor's ic is altered with each level so that vctrl starts at its level.
    body = circuit(ctx) + running_snapshot(vdd)
    names = [f"{edge}_{point_name(band, level)}" for band, level in points for edge in ("first", "last")]

    def control(longest):
        lines = [] if temp is None else [f"option temp={temp:g}"]
        lines.append(f"alter rcontrol r={CONTROL_SOURCE}")
        current = None
        for band, level in points:
            if periods is None:
                period = period_guess(ctx, band)
                fastest = period / GUESS_SPREAD
            else:
                period = periods[band, level]
                fastest = period
            if shortest is not None:
                fastest = shortest[band, level]
            stop = (skipped + PERIODS + START_SLACK) * period / rise
            if band != current:
                lines += band_code(ctx, band)
                current = band
            point = point_name(band, level)
            lines += [
                f"alter vcontrol dc={level * vdd:.6f}",
                f"alter cfilter ic={level * vdd:.6f}",
                f"tran {time_step(fastest, longest, steps):.4g} {stop:.4g} uic",
                f"meas tran first_{point} when v(ph0)={half} rise={skipped + 1}",
                f"meas tran last_{point} when v(ph0)={half} rise={skipped + PERIODS + 1}",
            ]
        return "\n".join(lines)

    log = run_limited(ctx, name, body, control)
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


def end_table(ctx, prefix="osc", slower=1.0, steps=STEPS_PER_PERIOD, skipped=SKIPPED_PERIODS):
    """Every band at both ends of the control range; slower stretches the bottom guesses."""
    bottom, top = ENDS
    points = [(band, bottom) for band in BANDS]
    guesses = {(band, level): period_guess(ctx, band) for band, level in points}
    longest = {point: slower * guess for point, guess in guesses.items()}
    shortest = {point: guess / GUESS_SPREAD for point, guess in guesses.items()}
    table = frequencies(ctx, f"{prefix}_bottom", points, periods=longest, shortest=shortest, steps=steps,
                        skipped=skipped)
    periods = {(band, top): KNOWN_MARGIN / (table[band, bottom] * 1e9) for band in BANDS}
    fastest = {(band, top): 1 / (TOP_RISE_MOST * table[band, bottom] * 1e9) for band in BANDS}
    table.update(frequencies(ctx, f"{prefix}_top", list(periods), periods=periods, rise=TOP_RISE,
                             shortest=fastest, steps=steps, skipped=skipped))
    return table


# The ring with its footer on vctrl runs band 0 at 0.35 VDD at 197 ps at ff_cold against the 182 ps
# guess, and slower fast and hot at the low supply, where the bottom deck ran out before its
# last edge (make crossings, schematic). The bottom runs are stretched as the supply bench's are.
BOTTOM_SLOWER = 1.4

# SHORT RUNS
# The sweep runs each deck first for the edges it is expected to need, and runs it again at the
# lengths above when an edge falls past a run's end. Every point keeps its step, and a run's
# length does not move its time points, so both give the same frequencies. From the snapshot the
# first rising edge of ph0 came 0.93 to 1.32 periods in, and every read ended within 3.32 periods
# (osc at tt, ss_hot and ff_cold, fdbe222, schematic).
# The bottoms of bands 0 and 15 run at full length, and the bands between are run for the
# straight line between them, which they followed within 0.8% (same runs).
END_BANDS = (BANDS[0], BANDS[-1])
# The tops ran 1.74 to 1.82 times their bottoms (same runs), so a top is run for 1.7 times.
TOP_RUN_RISE = 1.7
ENDED_EARLY = re.compile(r"out of interval|failed or missing", re.IGNORECASE)


def short_first(name, short, full):
    """short(), or full() where an edge of short() fell past the end of its run."""
    try:
        return short()
    except ngspice.SimulationError as error:
        if not ENDED_EARLY.search(str(error)):
            raise
        print(f"# {name}: an edge fell past the end of a short run, so the deck runs again at full length")
        return full()


def bottoms(ctx):
    """Every band at the bottom of the control range."""
    bottom = ENDS[0]
    guesses = {(band, bottom): period_guess(ctx, band) for band in BANDS}
    longest = {point: BOTTOM_SLOWER * guess for point, guess in guesses.items()}
    shortest = {point: guess / GUESS_SPREAD for point, guess in guesses.items()}

    def run(name, points, periods):
        return frequencies(ctx, name, points, periods={point: periods[point] for point in points},
                           shortest={point: shortest[point] for point in points})

    ends = [(band, bottom) for band in END_BANDS]
    table = run("osc_bottom_ends", ends, longest)
    first, last = (1 / (table[point] * 1e9) for point in ends)
    inner = [(band, bottom) for band in BANDS if band not in END_BANDS]
    line = {(band, level): first + (last - first) * (band - END_BANDS[0]) / (END_BANDS[1] - END_BANDS[0])
            for band, level in inner}
    expected = {point: KNOWN_MARGIN * period for point, period in line.items()}
    table.update(short_first("osc_bottom", lambda: run("osc_bottom", inner, expected),
                             lambda: run("osc_bottom_full", inner, longest)))
    return table


def tops(ctx, table):
    """Every band at the top of the control range, from its bottom in table."""
    bottom, top = ENDS
    periods = {(band, top): KNOWN_MARGIN / (table[band, bottom] * 1e9) for band in BANDS}
    fastest = {(band, top): 1 / (TOP_RISE_MOST * table[band, bottom] * 1e9) for band in BANDS}

    def run(name, rise):
        return frequencies(ctx, name, list(periods), periods=periods, rise=rise, shortest=fastest)

    return short_first("osc_top", lambda: run("osc_top", TOP_RUN_RISE), lambda: run("osc_top_full", TOP_RISE))


def sweep(ctx):
    """Every band at both ends of the control range, and the bands that reach 3.2 to 4.8 GHz
    at every level."""
    bottom, top = ENDS
    table = bottoms(ctx)
    table.update(tops(ctx, table))
    near = [band for band in BANDS if touches_target((table[band, bottom], table[band, top]))]
    expected = {}
    for band in near:
        for level in LEVELS[1:-1]:
            share = (level - bottom) / (top - bottom)
            frequency = table[band, bottom] + share * (table[band, top] - table[band, bottom])
            expected[band, level] = 1 / (frequency * 1e9)
    if expected:
        # A middle level is run for the straight line between its band's ends, without
        # LEVEL_MARGIN. Its last edge came at most 3.31 of those periods in (same runs).
        shortest = {point: period / LEVEL_MARGIN for point, period in expected.items()}

        def run(name, periods):
            return frequencies(ctx, name, list(expected), periods=periods, shortest=shortest)

        table.update(short_first(
            "osc_slope", lambda: run("osc_slope", expected),
            lambda: run("osc_slope_full", {point: LEVEL_MARGIN * period for point, period in expected.items()})))
    return table


# SETTLING
# The sweep reads the second whole period after the snapshot. The extreme points are run on to
# their fourth, and the bench stops where the two differ by more than SETTLED_PCT, so a ring
# that starts more slowly than this one can never give an unsettled period as a figure.
SETTLE_POINTS = ((0, 0.35), (0, 0.65), (15, 0.35), (15, 0.65))
LATE_PERIOD = 4
SETTLED_PCT = 0.1


def settling_error(ctx, table):
    """Largest difference in percent between the period that the sweep reads and a later one, at
    the extreme points."""
    vdd = ctx.vdd
    read = SKIPPED_PERIODS + 1
    edges = (read, read + 1, LATE_PERIOD, LATE_PERIOD + 1)
    names = [f"edge{edge}_{point_name(band, level)}" for band, level in SETTLE_POINTS for edge in edges]

    def control(longest):
        lines = [f"alter rcontrol r={CONTROL_SOURCE}"]
        for band, level in SETTLE_POINTS:
            period = 1 / (table[band, level] * 1e9)
            stop = (LATE_PERIOD + START_SLACK) * KNOWN_MARGIN * period
            lines += band_code(ctx, band)
            lines += [
                f"alter vcontrol dc={level * vdd:.6f}",
                f"alter cfilter ic={level * vdd:.6f}",
                f"tran {time_step(period / KNOWN_MARGIN, longest):.4g} {stop:.4g} uic",
            ]
            lines += [f"meas tran edge{edge}_{point_name(band, level)} when v(ph0)={vdd / 2} rise={edge}"
                      for edge in edges]
        return "\n".join(lines)

    log = run_limited(ctx, "osc_settle", circuit(ctx) + running_snapshot(vdd), control)
    found = ngspice.measures(log, names)
    worst = 0.0
    for band, level in SETTLE_POINTS:
        point = point_name(band, level)
        early = found[f"edge{read + 1}_{point}"] - found[f"edge{read}_{point}"]
        late = found[f"edge{LATE_PERIOD + 1}_{point}"] - found[f"edge{LATE_PERIOD}_{point}"]
        if not (early > 0 and late > 0):
            raise ngspice.SimulationError(f"no period measured at {point} in the settling run")
        error = 100 * abs(early - late) / late
        if error > SETTLED_PCT:
            raise ngspice.SimulationError(f"the period read at {point} is {error:.3f}% off the "
                                          f"{LATE_PERIOD}th, over {SETTLED_PCT}%")
        worst = max(worst, error)
    return worst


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
        names = [f"swing{node}_s{state}_{point_name(band, level)}"
                 for band in START_BANDS for level in START_LEVELS for node in (0, 5)]

        def control(longest):
            lines = []
            for band in START_BANDS:
                period = period_guess(ctx, band)
                stop = START_PERIODS * period
                lines += band_code(ctx, band)
                for level in START_LEVELS:
                    lines += [
                        f"alter vcontrol dc={level * vdd:.6f}",
                        f"alter cfilter ic={level * vdd:.6f}",
                        f"tran {time_step(period / GUESS_SPREAD, longest, START_STEPS):.4g} {stop:.4g} uic",
                    ]
                    for node in (0, 5):
                        lines.append(f"meas tran swing{node}_s{state}_{point_name(band, level)} pp v(ph{node}) "
                                     f"from={stop - period:.4g} to={stop:.4g}")
            return "\n".join(lines)

        log = run_limited(ctx, f"osc_start{state}", body, control)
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
        fastest = {point: 1 / (TEMPERATURE_MARGIN * table[point] * 1e9) for point in points}
        ends[temp] = frequencies(ctx, f"osc_temp_{tag}", points, temp, periods, shortest=fastest)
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
    result = swept(ctx)
    result["start_min"] = start_check(ctx)
    return result


def swept(ctx):
    table = sweep(ctx)
    write_table(table, ctx.workdir / "tuning.csv")
    result = figures(table, ctx.vdd)
    result["settling_error_max_pct"] = settling_error(ctx, table)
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
