"""Block measurements at the bench's corner, and their fit into the loop model's parameters."""

import math
import re

import numpy as np

from benches import clock_path
from benches import measure
from benches import ngspice
from benches import osc
from benches import quad_skew
from model import parameters

CELLS = ["ref_buffer", "quad_divider", "pfd", "pump_logic", "charge_pump",
         "loop_filter", "ring_vco", "feedback_divider", "bias_gen", "out_buffer"]

F_REF = 400e6
CONTROL_SHARES = (0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70)   # of VDD, every band
RAMP_SHARES = (0.27, 0.73)       # of VDD, past the table at both ends
RAMP_SETTLE_PERIODS = 1          # guessed periods at the start level
RAMP_PERIODS = 12                # guessed periods of the ramp, 15 to 22 cycles of the ring
# vctrl lags its source by about 0.45 ns (ss_hot), which left band 0 at 0.713 VDD one period after
# the ramp, so each band runs this much longer at the top
RAMP_TAIL = 1e-9

# PUMP RUNS
# Each transient steps the code with both pumps into held outputs, one direction a run. Whole
# codes are measured on a grid and a code between two of them is interpolated, because the
# steered pumps' DN side does not add up from its single bits (code 15 7% off its bits at tt).
GRID_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
CHECK_CODES = (33,)              # measured whole, against the grid's interpolation
X2_CODE = 33
LEAKAGE_CODE = 33
SUM_TOLERANCE = 0.05             # a whole code against the grid, the pump_code row's share
# bias_gen and the reference holds settle within 100 ns at ss_hot. 120 ns read every code within
# 0.003% of a 200 ns start at ss_hot and ff_cold (schematic, model bench pump runs).
PUMP_START = 120e-9
PUMP_LEAK_START = 200e-9
# The DN side settles slowly after a code step: 15 ns steps read code 24 1.7% low at ss_hot.
PUMP_DWELL = 30e-9
PUMP_EDGE = 3e-9                 # 1 ns code edges stopped the ff_cold run with "timestep too small"
PUMP_READ = 2e-9                 # before the end of a segment, averaged over this long
PUMP_SETTLED = 0.005             # largest change from the window before the read, as a share
PUMP_SETTLED_FLOOR = 20e-9       # A, for the codes near zero
PUMP_RAMP = 20e-9
# 100 ps steps read every code within 0.003% of 50 ps steps at ss_hot and ff_cold, and 200 ps
# stopped the ff_cold start-up with "timestep too small" (schematic, model bench pump runs).
PUMP_MAX_STEP = 100e-12
# The leakage reading is a small difference of Cz's charging current and moves with the step:
# 100 ps read -0.07 nA against -0.20 nA at 50 ps at ss_hot, so its run keeps 50 ps.
PUMP_LEAK_MAX_STEP = 50e-12
# The leakage run's Cz still takes about 0.6 uA at the read at tt, against a leakage near 1 nA, and
# Cz charges as 0.25% more than its nominal value with the preset switches on it. Its capacitance
# is fitted from how the current follows dVcz/dt over the segment's last 20 ns.
LEAK_FIT = 20e-9
LEAK_FIT_SPREAD = 1e-9           # A, less change of charging current than this leaves Cz nominal
LEAK_CZ_TOLERANCE = 0.05         # fitted Cz against its nominal value
HOLD_OHMS = 100

# DETECTOR RUN
# Two comparisons of every PFD. The first pulses (from 1.3 ns) read within 0.2 ps of the later ones
# at all three corners (schematic, model bench reset_delay of the sign-off run of 3178280).
RESET_WINDOW = (1e-9, 10.5e-9)
RESET_STOP = 10.7e-9
# 3 ps read 30.02 ps against 29.79 ps at 2 ps, and 4 ps stopped with "timestep too small" at 1.3 ns
# (ff_cold, schematic, model bench reset_delay).
RESET_MAX_STEP = 3e-12
RESET_RANGE = (5e-12, 300e-12)   # a pulse outside this is no reset of this PFD


class FitError(ValueError):
    pass


# RING

def ring_snapshot(vdd):
    """Node levels (V) of a running ring, so that it starts at once with the supply up."""
    return {f"ph{m}": vdd if m in (0, 5, 6, 7) else 0.0 for m in range(8)}


def ring_frequencies(ctx, name, points, periods):
    """Frequency (Hz) of the transistor ring, with its real loads, at each (band, control voltage in V)."""
    vdd = ctx.vdd
    snapshot = " ".join(f"v({node})={level}" for node, level in ring_snapshot(vdd).items())
    body = osc.circuit(ctx) + f".ic {snapshot}\n"
    control = []
    for index, (band, level) in enumerate(points):
        period = osc.period_guess(ctx, band)
        settle = 3 * period
        stop = settle + (periods + 1.5) * period
        control += osc.band_code(ctx, band)
        control += [
            f"alter vcontrol dc={level:.6f}",
            f"alter cfilter ic={level:.6f}",
            f"tran {osc.time_step(period):.4g} {stop:.4g} uic",
            f"meas tran first_{index} when v(ph0)={vdd / 2} rise=1 td={settle:.4g}",
            f"meas tran last_{index} when v(ph0)={vdd / 2} rise={periods + 1} td={settle:.4g}",
        ]
    log = ngspice.run(ctx, name, body, "\n".join(control))
    found = ngspice.measures(log, [f"{edge}_{k}" for k in range(len(points)) for edge in ("first", "last")])
    return np.array([periods / (found[f"last_{k}"] - found[f"first_{k}"]) for k in range(len(points))])


def ramp_body(ctx):
    """osc's ring deck with vctrl driven by a slow ramp, whose timing each band sets by altering DC sources."""
    vdd = ctx.vdd
    text = osc.circuit(ctx)
    source = f"Vcontrol control_drive 0 {0.5 * vdd}"
    if source not in text:
        raise ngspice.SimulationError("osc.circuit no longer drives vctrl from Vcontrol")
    low, high = (share * vdd for share in RAMP_SHARES)
    ramp = "\n".join([
        f"Vramp_low ramp_low 0 {low:.6f}",
        f"Vramp_high ramp_high 0 {high:.6f}",
        "Vramp_start ramp_start 0 1",
        "Vramp_time ramp_time 0 1",
        "* start and length in ns",
        "Bcontrol control_drive 0 V = v(ramp_low) + (v(ramp_high) - v(ramp_low))"
        " * min(max((time * 1e9 - v(ramp_start)) / v(ramp_time), 0), 1)",
    ])
    snapshot = " ".join(f"v({node})={level}" for node, level in ring_snapshot(vdd).items())
    return text.replace(source, ramp) + f".ic {snapshot}\n"


def ramp_control(ctx, bands):
    low = RAMP_SHARES[0] * ctx.vdd
    control = ["save v(ph0) v(vctrl)", "set wr_singlescale", "set wr_vecnames"]
    for band in bands:
        period = osc.period_guess(ctx, band)
        settle = RAMP_SETTLE_PERIODS * period
        ramp = RAMP_PERIODS * period
        stop = settle + ramp + period + RAMP_TAIL
        control += osc.band_code(ctx, band)
        control += [
            f"alter vramp_start dc={settle * 1e9:.6f}",
            f"alter vramp_time dc={ramp * 1e9:.6f}",
            f"alter cfilter ic={low:.6f}",
            f"tran {osc.time_step(period):.4g} {stop:.4g} uic",
            f"wrdata ring_band{band:02d}.txt v(ph0) v(vctrl)",
        ]
    return "\n".join(control)


def cycle_frequencies(time, phase, vctrl, level):
    """Frequency (Hz) of every whole cycle of phase, and the mean vctrl (V) over it."""
    edges = measure.crossings(time, phase, level, "rise")
    if edges.size < 3:
        raise ngspice.SimulationError(f"the ring ran {max(edges.size - 1, 0)} cycles")
    cumulative = np.concatenate([[0.0], np.cumsum((vctrl[1:] + vctrl[:-1]) / 2 * np.diff(time))])
    area = np.interp(edges, time, cumulative)
    periods = np.diff(edges)
    return 1 / periods, np.diff(area) / periods


def table_from_cycles(volts_cycle, freqs_cycle, volts, neighbours=6):
    """Frequency (Hz) at each control voltage, from a parabola through the nearest cycles."""
    volts_cycle = np.asarray(volts_cycle, dtype=float)
    freqs_cycle = np.asarray(freqs_cycle, dtype=float)
    if volts_cycle.size < neighbours or volts_cycle.shape != freqs_cycle.shape:
        raise FitError(f"{volts_cycle.size} cycles, need {neighbours} or more")
    if volts_cycle.min() > min(volts) or volts_cycle.max() < max(volts):
        raise FitError(f"cycles cover {volts_cycle.min():.4f} to {volts_cycle.max():.4f} V, "
                       f"not {min(volts):.4f} to {max(volts):.4f} V")
    result = []
    for volt in volts:
        nearest_cycles = np.argsort(np.abs(volts_cycle - volt))[:neighbours]
        curve = np.polyfit(volts_cycle[nearest_cycles] - volt, freqs_cycle[nearest_cycles], 2)
        result.append(curve[-1])
    return np.array(result)


def read_band_ramp(path, vdd, volts):
    try:
        data = measure.load_wrdata(path)
    except ValueError as error:
        raise ngspice.SimulationError(str(error)) from None
    for column in ("v(ph0)", "v(vctrl)"):
        if column not in data:
            raise ngspice.SimulationError(f"{path} has no column {column}")
    freqs, levels = cycle_frequencies(data["time"], data["v(ph0)"], data["v(vctrl)"], vdd / 2)
    return table_from_cycles(levels, freqs, volts)


def band_table(ctx, shares=CONTROL_SHARES, bands=osc.BANDS, name="ring_bands"):
    """Control voltages (V) and the frequency (Hz) of each band of bands at each, one row a band.

    One transient a band ramps vctrl through the ring's own 1 kOhm and filter capacitor from
    0.27 to 0.73 VDD over 15 to 22 cycles, and every cycle gives one point of the curve."""
    volts = np.array([share * ctx.vdd for share in shares])
    for band in bands:
        (ctx.workdir / f"ring_band{band:02d}.txt").unlink(missing_ok=True)
    ngspice.run(ctx, name, ramp_body(ctx), ramp_control(ctx, bands))
    table = np.array([read_band_ramp(ctx.workdir / f"ring_band{band:02d}.txt", ctx.vdd, volts) for band in bands])
    check_band_table(volts, table, len(bands))
    return volts, table


def check_band_table(volts, table, bands=len(osc.BANDS)):
    """Fails unless every measured band has a finite, positive frequency at every control voltage,
    rising with it, and is slower than the measured band before it. A row of None is a band not measured."""
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or volts.size < 2 or np.any(np.diff(volts) <= 0):
        raise FitError("control voltages must be two or more, rising")
    if len(table) != bands:
        raise FitError(f"band table has {len(table)} rows, expected {bands} bands")
    rows = [(band, np.asarray(row, dtype=float)) for band, row in enumerate(table) if row is not None]
    if not rows:
        raise FitError("band table holds no measured band")
    for band, row in rows:
        if row.shape != volts.shape:
            raise FitError(f"band {band} has {row.size} points, expected {volts.size}")
        if not np.all(np.isfinite(row)) or np.any(row <= 0):
            raise FitError("band table holds a missing or non-positive frequency")
        if np.any(np.diff(row) <= 0):
            raise FitError(f"band {band} does not rise with the control voltage")
    for (faster, fast_row), (slower, slow_row) in zip(rows, rows[1:]):
        if np.any(slow_row >= fast_row):
            raise FitError(f"band {slower} is not slower than band {faster}")


def mean_gain_hz_per_v(volts, row, low, high):
    """Mean gain (Hz/V) of one band between two control voltages, from its table."""
    if not high > low:
        raise FitError("gain window is empty")
    f_low, f_high = np.interp([low, high], volts, row)
    return float((f_high - f_low) / (high - low))


# FILTER

def filter_values(netlist):
    """Nominal R (Ohm), Cz and Cp (F) of loop_filter, before res_scale and cap_scale."""
    units = {"": 1.0, "k": 1e3, "p": 1e-12, "f": 1e-15}
    values = []
    for pattern in (r"^R\w* vctrl cz \{([\d.]+)([kpf]?)\*res_scale\}",
                    r"^C\w* cz vss \{([\d.]+)([kpf]?)\*cap_scale\}",
                    r"^C\w* vctrl vss \{([\d.]+)([kpf]?)\*cap_scale\}"):
        found = re.findall(pattern, netlist, re.MULTILINE)
        if len(found) != 1:
            raise ngspice.SimulationError(f"loop_filter has {len(found)} lines like {pattern}")
        number, unit = found[0]
        values.append(float(number) * units[unit])
    return tuple(values)


def scaled_filter(ctx):
    """R (Ohm), Cz and Cp (F) at the corner, after res_scale and cap_scale."""
    resistance, cz, cp = filter_values(ctx.netlist.read_text())
    return resistance * ctx.param("res_scale"), cz * ctx.param("cap_scale"), cp * ctx.param("cap_scale")


# PUMPS

def bits(value, width=6):
    return [(value >> k) & 1 for k in range(width)]


def pump_runs():
    """(code, x2, direction) of each step of the three pump runs, direction up, dn or off.

    Each run keeps its direction: a pump run that turned UP off in mid-run stopped with
    "timestep too small" at that edge, at tt."""
    runs = {}
    for direction in ("up", "dn"):
        # The x2 code comes first, settled from the start, and the next step to code 63 barely
        # moves the mirror gates. An x2 step out of code 0 stopped the ff_cold run on its edge.
        # The codes then fall, since from a small code the mirror gates slew for longer than a step.
        codes = sorted(GRID_CODES + CHECK_CODES, reverse=True)
        runs[f"pump_{direction}"] = [(X2_CODE, 1, direction)] + [(code, 0, direction) for code in codes]
    runs["pump_off"] = [(LEAKAGE_CODE, 0, "off")]
    return runs


def segment_ends(segments, start=PUMP_START):
    """End (s) of every segment, the first starting at start."""
    return start + PUMP_DWELL * (np.arange(len(segments)) + 1)


def segment_reads(segments, start=PUMP_START):
    """Start and end (s) of the averaging window at the end of each segment."""
    ends = segment_ends(segments, start)
    return ends - PUMP_READ, ends


def staircase(values, vdd, edges):
    """PWL of a pin that takes level values[k] (0 or 1) in segment k, ramped with the supply first.

    edges (s) are the starts of the segments after the first."""
    points = ["0 0", f"{PUMP_RAMP:.4e} {vdd * values[0]:.5f}"]
    for index, edge in enumerate(edges, start=1):
        points += [f"{edge:.5e} {vdd * values[index - 1]:.5f}",
                   f"{edge + PUMP_EDGE:.5e} {vdd * values[index]:.5f}"]
    return "PWL(" + " ".join(points) + ")"


def pump_body(vdd, hold_v, segments, leakage=False):
    """Both pumps, pump_logic and bias_gen into vctrl held at hold_v through HOLD_OHMS.

    The leakage run adds loop_filter on pump 1's output, its Cz started at the held level, since
    the preset switches on Cz leak into the loop as well."""
    pins = {}
    for phase in ("0", "90", "180", "270"):
        for side in ("up", "dn"):
            pins[f"{side}{phase}"] = [int(d == side and phase in ("0", "90")) for _, _, d in segments]
    pins["x2"] = [x2 for _, x2, _ in segments]
    for bit in range(6):
        pins[f"code{bit}"] = [bits(code)[bit] for code, _, _ in segments]
    pins["pump2_en"] = [1] * len(segments)
    start = PUMP_LEAK_START if leakage else PUMP_START
    edges = segment_ends(segments, start)[:-1]

    ramp = f"PWL(0 0 {PUMP_RAMP:.4e} {{level}})"
    hold = f"{hold_v:.5f}" if leakage else ramp.format(level=f"{hold_v:.5f}")
    # Gear integration, since with backward Euler the ff_cold run stopped with "timestep too small"
    lines = [".option method=gear maxord=2",
             "* SUPPLY",
             f"Vdd vdd 0 {ramp.format(level=f'{vdd:.5f}')}",
             "Vss vss 0 0",
             "* LOGIC INPUTS AND CODES, 1 kOhm as the logic drives them"]
    for pin, values in pins.items():
        lines += [f"V{pin} {pin}_src 0 {staircase(values, vdd, edges)}", f"R{pin} {pin}_src {pin} 1k"]
    codes = " ".join(f"code{k}" for k in range(6))
    lines += [
        "* CELLS",
        "Xlogic up0 up90 up180 up270 dn0 dn90 dn180 dn270 pump2_en up1 dn1 up2 dn2 overlap vdd vss pump_logic",
        f"Xcp1 up1 dn1 x2 {codes} pb0 pb1 pb2 pb3 out1 vdd vss charge_pump",
        f"Xcp2 up2 dn2 vss {codes} pb0 pb1 pb2 pb3 out2 vdd vss charge_pump",
        "Xbias pb0 pb1 pb2 pb3 vdd vss bias_gen",
        "* HELD CONTROL VOLTAGE, each pump through its own sense source",
        f"Vhold hold_src 0 {hold}",
        "Vsense1 hold_src out1_s 0",
        f"Rout1 out1_s out1 {HOLD_OHMS}",
        "Vsense2 hold_src out2_s 0",
        f"Rout2 out2_s out2 {HOLD_OHMS}",
        "* LOADS",
        "Coverlap overlap vss 2f",
    ]
    if leakage:
        lines += ["Xfilter out1 vss vss vss vdd vss loop_filter",
                  f".ic v(xfilter.cz)={hold_v:.5f} v(out1)={hold_v:.5f}"]
    for net in ("pb0", "pb1", "pb2", "pb3", "up1", "dn1", "up2", "dn2", "out1", "out2"):
        lines.append(f"Cw_{net} {net} vss {{wire_cap}}")
    return "\n".join(lines)


def pump_control(name, segments, leakage=False):
    start = PUMP_LEAK_START if leakage else PUMP_START
    stop = segment_ends(segments, start)[-1]
    step = PUMP_LEAK_MAX_STEP if leakage else PUMP_MAX_STEP
    columns = "i1 i2 v(out1) v(out2)" + (" v(xfilter.cz)" if leakage else "")
    return "\n".join([
        "set wr_singlescale", "set wr_vecnames",
        f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
        "let i1 = -i(Vsense1)", "let i2 = -i(Vsense2)",
        f"wrdata {name}.txt {columns}",
    ])


def device_current(data, column, window, cz_f=None):
    """Mean current (A) of one pump over a window, with pump 1's share still charging Cz (cz_f, F)
    added back."""
    current = float(np.mean(data[column][window]))
    if cz_f and column == "i1":
        current += cz_f * np.polyfit(data["time"][window], data["v(xfilter.cz)"][window], 1)[0]
    return current


def charged_cz(time, current, vcz, nominal_f, window):
    """Cz (F) that the current into vctrl follows over window, as current = leakage - Cz dVcz/dt.

    Where the charging current changes by less than LEAK_FIT_SPREAD the fit cannot tell, and the
    nominal value stands."""
    slope = np.gradient(vcz, time)[window]
    if np.ptp(nominal_f * slope) < LEAK_FIT_SPREAD:
        return nominal_f
    design = np.vstack([np.ones(slope.size), -slope]).T
    (_, fitted), *_ = np.linalg.lstsq(design, current[window], rcond=None)
    if not abs(fitted / nominal_f - 1) <= LEAK_CZ_TOLERANCE:
        raise FitError(f"Cz charges as {fitted * 1e12:.3f} pF against {nominal_f * 1e12:.3f} pF")
    return float(fitted)


def read_pump_run(path, hold_v, vdd, segments, start=PUMP_START, cz_f=None):
    """Current (A, positive into vctrl) of pump 1 and pump 2 in each segment of one pump run.

    Returns {(code, x2, direction): (pump 1, pump 2)}, each the mean over the segment's last PUMP_READ,
    which must be within PUMP_SETTLED of the mean over the PUMP_READ before it.
    With cz_f (F, nominal) the file also holds v(xfilter.cz), and the current that still charges Cz,
    at the Cz that charged_cz fits, is added to pump 1's, so that only the devices' own current is left."""
    try:
        data = measure.load_wrdata(path)
    except ValueError as error:
        raise ngspice.SimulationError(str(error)) from None
    columns = ["i1", "i2", "v(out1)", "v(out2)"] + (["v(xfilter.cz)"] if cz_f else [])
    for column in columns:
        if column not in data:
            raise ngspice.SimulationError(f"{path} has no column {column}")
    starts, ends = segment_reads(segments, start)
    time = data["time"]
    if time[-1] < ends[-1] * (1 - 1e-6):
        raise ngspice.SimulationError(f"pump run in {path} stops at {time[-1]:.3e} s")
    result = {}
    for segment, low, high in zip(segments, starts, ends):
        window = (time >= low) & (time <= high)
        if np.count_nonzero(window) < 3:
            raise ngspice.SimulationError(f"pump run in {path} has too few points in segment {segment}")
        for column in ("v(out1)", "v(out2)"):
            held = float(np.mean(data[column][window]))
            if abs(held - hold_v) > 0.01 * vdd:
                raise ngspice.SimulationError(f"{column} at {held:.4f} V, not held at {hold_v:.4f} V in {segment}")
        before = (time >= low - PUMP_READ) & (time < low)
        if np.count_nonzero(before) < 3:
            raise ngspice.SimulationError(f"pump run in {path} has too few points before segment {segment}")
        charged = None
        if cz_f:
            fit_window = (time >= high - LEAK_FIT) & (time <= high)
            charged = charged_cz(time, data["i1"], data["v(xfilter.cz)"], cz_f, fit_window)
        first, second = (device_current(data, column, window, charged) for column in ("i1", "i2"))
        for column, value in (("i1", first), ("i2", second)):
            earlier = device_current(data, column, before, charged)
            if not abs(value - earlier) <= PUMP_SETTLED * abs(value) + PUMP_SETTLED_FLOOR:
                raise FitError(f"{column} in {segment} still moving: {earlier * 1e6:.4f} uA, then "
                               f"{value * 1e6:.4f} uA over the last {PUMP_READ * 1e9:g} ns in {path}")
        result[segment] = (first, second)
    return result


def pump_fit(reads):
    """Per-code UP and DN currents (A, magnitudes) of both pumps, the x2 ratio and the leakage.

    reads maps (code, x2, direction) to (pump 1, pump 2) currents into vctrl, so DN reads negative.
    Each code between two grid codes is interpolated linearly, and code 33, measured whole, must
    agree with that within SUM_TOLERANCE. Code 0 is the off bits' leakage alone, which the model
    adds apart, so it is kept only when it flows the pump's way.
    """
    needed = [(code, 0, direction) for direction in ("up", "dn") for code in GRID_CODES + CHECK_CODES]
    needed += [(X2_CODE, 1, "up"), (X2_CODE, 1, "dn"), (LEAKAGE_CODE, 0, "off")]
    missing = [key for key in needed if key not in reads]
    if missing:
        raise FitError(f"pump reads missing {missing[0]}")

    tables = {}
    for direction, sign in (("up", 1.0), ("dn", -1.0)):
        for pump in (0, 1):
            grid = np.array([sign * reads[(code, 0, direction)][pump] for code in GRID_CODES])
            # a DAC need not be monotonic, and a bad bit must show in the model, not stop the fit
            if np.any(grid[1:] <= 0):
                raise FitError(f"pump {pump + 1} {direction} has a code of the wrong sign or none")
            grid[0] = max(grid[0], 0.0)
            codes = np.interp(np.arange(parameters.CODES), GRID_CODES, grid)
            for code in CHECK_CODES:
                whole = sign * reads[(code, 0, direction)][pump]
                if abs(whole / codes[code] - 1) > SUM_TOLERANCE:
                    raise FitError(f"pump {pump + 1} {direction} code {code}: {whole * 1e6:.3f} uA against "
                                   f"{codes[code] * 1e6:.3f} uA from the grid")
            tables[(pump, direction)] = codes

    plain = reads[(X2_CODE, 0, "up")][0] - reads[(X2_CODE, 0, "dn")][0]
    doubled = reads[(X2_CODE, 1, "up")][0] - reads[(X2_CODE, 1, "dn")][0]
    if not plain > 0 or not doubled > 0:
        raise FitError("pump 1 UP and DN have the wrong sign at the x2 code")
    leakage = sum(reads[(LEAKAGE_CODE, 0, "off")])
    return {
        "pump1_up_current_a": list(tables[(0, "up")]), "pump1_dn_current_a": list(tables[(0, "dn")]),
        "pump2_up_current_a": list(tables[(1, "up")]), "pump2_dn_current_a": list(tables[(1, "dn")]),
        "pump1_x2_ratio": doubled / plain,
        "vctrl_leakage_a": leakage,
        "pump_unit_current_a": float(np.mean([tables[key][63] for key in tables]) / 63),
    }



def pump_runs_at(code):
    """The three pump runs at one code: the code with x2 and then without it, UP and DN, and the
    leakage with both pumps off at the same code."""
    runs = {f"pump_{direction}": [(code, 1, direction), (code, 0, direction)] for direction in ("up", "dn")}
    runs["pump_off"] = [(code, 0, "off")]
    return runs


def pump_fit_at(reads, code):
    """Pump fit (as pump_fit) from the reads of pump_runs_at, where every other code of the tables
    holds zero, since the model then runs that code alone."""
    missing = [key for run in pump_runs_at(code).values() for key in run if key not in reads]
    if missing:
        raise FitError(f"pump reads missing {missing[0]}")
    tables = {}
    for direction, sign in (("up", 1.0), ("dn", -1.0)):
        for pump in (0, 1):
            current = sign * reads[(code, 0, direction)][pump]
            if not current > 0:
                raise FitError(f"pump {pump + 1} {direction} has the wrong sign or none at code {code}")
            table = [0.0] * parameters.CODES
            table[code] = float(current)
            tables[(pump, direction)] = table
    plain = reads[(code, 0, "up")][0] - reads[(code, 0, "dn")][0]
    doubled = reads[(code, 1, "up")][0] - reads[(code, 1, "dn")][0]
    if not plain > 0 or not doubled > 0:
        raise FitError(f"pump 1 UP and DN have the wrong sign at code {code}")
    return {
        "pump1_up_current_a": tables[(0, "up")], "pump1_dn_current_a": tables[(0, "dn")],
        "pump2_up_current_a": tables[(1, "up")], "pump2_dn_current_a": tables[(1, "dn")],
        "pump1_x2_ratio": doubled / plain,
        "vctrl_leakage_a": sum(reads[(code, 0, "off")]),
        "pump_unit_current_a": float(np.mean([tables[key][code] for key in tables]) / code),
    }


def pump_currents(ctx, hold_v, code=None):
    """Pump fit (see pump_fit) from three transients with vctrl held at hold_v (V); with code, the
    fit of pump_fit_at from the runs at that code alone."""
    reads = {}
    _, cz_f, _ = scaled_filter(ctx)
    runs = pump_runs() if code is None else pump_runs_at(code)
    for name, segments in runs.items():
        leakage = name == "pump_off"
        (ctx.workdir / f"{name}.txt").unlink(missing_ok=True)
        ngspice.run(ctx, name, pump_body(ctx.vdd, hold_v, segments, leakage),
                    pump_control(name, segments, leakage))
        start = PUMP_LEAK_START if leakage else PUMP_START
        reads.update(read_pump_run(ctx.workdir / f"{name}.txt", hold_v, ctx.vdd, segments, start,
                                   cz_f if leakage else None))
    return pump_fit(reads) if code is None else pump_fit_at(reads, code)


# DETECTOR RESET

def reset_body(vdd, hold_v):
    # Both clock paths are identical and driven alike, so every comparison has zero phase error.
    lines = [clock_path.header_lines().strip(),
             clock_path.ref_chain(vdd, suffix="_r").strip(),
             clock_path.ref_chain(vdd, suffix="_v").strip(),
             "* DETECTOR, DOUBLE-SAMPLING MODE",
             "Ven en_src 0 {vdd}", "Ren en_src en 1k",
             "Vpump2_en pump2_en_src 0 {vdd}", "Rpump2_en pump2_en_src pump2_en 1k"]
    for k, phase in enumerate(("0", "90", "180", "270")):
        lines.append(f"Xpfd{k} r{phase}_r r{phase}_v en up{k} dn{k} vdd 0 pfd")
    lines += ["Xlogic up0 up1 up2 up3 dn0 dn1 dn2 dn3 pump2_en pu1 pd1 pu2 pd2 overlap vdd 0 pump_logic",
              "Coverlap overlap 0 2f",
              "* PUMPS AND BIAS, code 33"]
    codes = []
    for bit, level in enumerate(bits(33)):
        lines += [f"Vcode{bit} code{bit}_src 0 {vdd * level:.4f}", f"Rcode{bit} code{bit}_src code{bit} 1k"]
        codes.append(f"code{bit}")
    codes = " ".join(codes)
    lines += [f"Xcp1 pu1 pd1 0 {codes} pb0 pb1 pb2 pb3 out vdd 0 charge_pump",
              f"Xcp2 pu2 pd2 0 {codes} pb0 pb1 pb2 pb3 out vdd 0 charge_pump",
              "Xbias pb0 pb1 pb2 pb3 vdd 0 bias_gen",
              f"Vhold hold_src 0 {hold_v:.5f}",
              f"Rhold hold_src out {HOLD_OHMS}"]
    for net in [f"{side}{k}" for side in ("up", "dn") for k in range(4)] + ["pu1", "pd1", "pu2", "pd2"]:
        lines.append(f"Cw_{net} {net} 0 {{wire_cap}}")
    return "\n".join(lines)


def pulse_widths(time, wave, level, start, stop):
    """Widths (s) of the high pulses that start in [start, stop)."""
    rises = measure.crossings(time, wave, level, "rise")
    falls = measure.crossings(time, wave, level, "fall")
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        after = falls[falls > rise]
        if after.size == 0:
            raise ngspice.SimulationError(f"pulse at {rise:.4e} s never falls")
        widths.append(after[0] - rise)
    return np.array(widths)


def reset_delay_from(data, vdd, window=RESET_WINDOW):
    """Mean UP and DN pulse width (s) of the four PFDs at zero phase error."""
    time = data["time"]
    widths = []
    for side in ("up", "dn"):
        for k in range(4):
            column = f"v({side}{k})"
            if column not in data:
                raise ngspice.SimulationError(f"detector run has no column {column}")
            found = pulse_widths(time, data[column], vdd / 2, *window)
            if found.size < 2:
                raise ngspice.SimulationError(f"{side}{k} has {found.size} pulses in the window")
            if np.any((found < RESET_RANGE[0]) | (found > RESET_RANGE[1])):
                raise ngspice.SimulationError(f"{side}{k} pulse of {found.max() * 1e12:.1f} ps is no reset")
            widths.append(found.mean())
    return float(np.mean(widths))


def reset_delay(ctx, hold_v):
    """PFD reset delay (s): the UP and DN pulse width at zero phase error, pump_logic and pumps as the load."""
    name = "reset_delay"
    nodes = [f"{side}{k}" for side in ("up", "dn") for k in range(4)]
    control = clock_path.tran_control(RESET_STOP, nodes, f"{name}.txt", RESET_MAX_STEP)
    (ctx.workdir / f"{name}.txt").unlink(missing_ok=True)
    ngspice.run(ctx, name, reset_body(ctx.vdd, hold_v), control)
    try:
        data = measure.load_wrdata(ctx.workdir / f"{name}.txt")
    except ValueError as error:
        raise ngspice.SimulationError(str(error)) from None
    return reset_delay_from(data, ctx.vdd)


# PULSE GAIN
# Net charge per comparison against the V delay, with the detectors, pump_logic, both pumps,
# bias_gen and loop_filter on transistors and R and V from two driven clock paths, as the
# detector_offset bench measures it. Each (code, x2) takes one run with every delay in sequence.
# x2 off is double-sampling mode (four PFDs, pump 2 on), x2 on is conventional mode (PFD0 and
# PFD180, pump 2 off).
# The charge of a window depends on the windows before it, through the dump node, so every plan
# opens with the gain windows in this order after the same lead, and the gain is read from them
# alone. The model bench and the loop bench then print the same gain at the same code and hold,
# and the outer points that follow serve the record and the linearity.
PULSE_GAIN_DELAYS = (-20e-12, 0.0, 20e-12)                # V against R
PULSE_CURVE_DELAYS = (-50e-12, -5e-12, 5e-12, 50e-12)
PULSE_DELAYS = PULSE_GAIN_DELAYS + PULSE_CURVE_DELAYS
PULSE_CURVE_X2 = 0               # the outer points are read in double-sampling mode only
PULSE_FIRST_EDGE = 1e-9
PULSE_COMPARISON = 1.25e-9       # one reference edge to the next
PULSE_RELEASE = 2e-9             # both quad_dividers leave reset together
PULSE_ENABLE = 3.5e-9
PULSE_FIRST_WINDOW_EDGE = 8      # the first comparison of each detector (edges 4 to 7) reads low
PULSE_SLOTS = 4                  # reference edges a window, every detector once
PULSE_SPACING = PULSE_SLOTS + 1  # one comparison at the new delay before each window
PULSE_WINDOW_LAG = 0.6e-9        # windows open and close between comparisons
# 4 ps read the slope at code 33 (tt) within 0.4% of 2 ps steps in a third of the time; 10 ps
# stopped with "timestep too small" at the release, and 3 ps at ff_cold on a reference edge.
PULSE_MAX_STEP = {"ff": 2e-12, "tt": 4e-12, "ss": 4e-12}
# START-UP
# One start-up transient takes every setting in turn with the PFDs off, and each pulse run starts
# from the state at the end of its own segment. The first segment settles from the supply ramp
# (DN holds about 100 ns at ss_hot), the later ones from a code or x2 step. A step of the hold
# takes as long as the first: rd_dn still moved by 0.33 mV over the last 40 ns of a 100 ns segment
# after 0.5 to 0.65 VDD (detector_offset, ss_hot, schematic).
# At ff_cold 120 ns segments left every watched node within 0.001 mV of the 200 ns state, and the
# offsets within 0.001 ps (detector_offset, schematic).
PULSE_STARTUP_FIRST = {"ff": 120e-9, "tt": 200e-9, "ss": 200e-9}
PULSE_STARTUP_NEXT = 100e-9
PULSE_STARTUP_CHECK = 40e-9      # before the end of a segment, against its end
# 200 ps left every pump node within 0.03 mV of a start-up at 50 ps (tt). At ff_cold 100 ps ran
# through with the present pump cell and left the nodes within 0.0023 mV of 50 ps (detector_offset,
# schematic); an earlier pump cell stopped there, so the fallback stays.
PULSE_STARTUP_STEP = {"ff": 100e-12, "tt": 200e-12, "ss": 200e-12}
# With the ss devices at -40 C the start-up stopped with "timestep too small" on node code0 at 8.6 ns
# at 200 ps (detector_offset, slow and cold crossing, schematic), so a start-up that stops so runs
# again at the fast corner's step.
PULSE_STARTUP_FALLBACK = 50e-12
PULSE_STARTUP_EDGE = 2e-9
PULSE_SETTLED = 0.2e-3           # V
PULSE_CELLS = ("pfd", "pump_logic", "charge_pump", "bias_gen", "loop_filter")
PULSE_PHASES = ("0", "90", "180", "270")


def pulse_comparisons(x2):
    """Comparisons a window: four in double-sampling mode, two in conventional mode."""
    return PULSE_SLOTS // 2 if x2 else PULSE_SLOTS


def pulse_window(index):
    """(start, stop) of the charge window of the index-th delay."""
    start = PULSE_FIRST_EDGE + (PULSE_FIRST_WINDOW_EDGE + PULSE_SPACING * index) * PULSE_COMPARISON \
        + PULSE_WINDOW_LAG
    return start, start + PULSE_SLOTS * PULSE_COMPARISON


def pulse_edge_delay(edge, delays=PULSE_DELAYS):
    """Delay of V edge number edge; each delay starts one comparison ahead of its window."""
    index = (edge - PULSE_FIRST_WINDOW_EDGE) // PULSE_SPACING
    return delays[min(len(delays) - 1, max(0, index))]


def pulse_stop(delays=PULSE_DELAYS):
    return pulse_window(len(delays) - 1)[1] + 50e-12


def pulse_clock(delayed, stop, delays=PULSE_DELAYS):
    # 40 ps edges, 50% duty
    points = ["0 0"]
    level, edge = 0, 0
    while True:
        time = PULSE_FIRST_EDGE + edge * PULSE_COMPARISON + (pulse_edge_delay(edge, delays) if delayed else 0.0)
        if time >= stop:
            break
        points.append(f"{time:.6e} {{{level}*vdd}}")
        level ^= 1
        points.append(f"{time + 40e-12:.6e} {{{level}*vdd}}")
        edge += 1
    return "PWL(" + " ".join(points) + ")"


def pulse_pins(code, x2):
    """Static pin levels (shares of VDD) of one setting."""
    pins = {f"code{bit}": level for bit, level in enumerate(bits(code))}
    pins.update({"pump_x2": x2, "pump2_en": 1 - x2})
    return pins


def pulse_blocks(enables, sense=False):
    """PFDs, pump_logic, pumps, bias and filter; enables names the enable net of each PFD, and with
    sense pump 1 drives vctrl through the zero-volt source Vsense1 from out1."""
    lines = []
    for phase, enable in zip(PULSE_PHASES, enables):
        lines.append(f"Xpfd{phase} r{phase} v{phase} {enable} up{phase} dn{phase} vdd 0 pfd")
    codes = " ".join(f"code{bit}" for bit in range(6))
    lines += [
        "Xlogic up0 up90 up180 up270 dn0 dn90 dn180 dn270 pump2_en up1 dn1 up2 dn2 overlap vdd 0 pump_logic",
        "Coverlap overlap 0 2f",
        f"Xpump1 up1 dn1 pump_x2 {codes} pb0 pb1 pb2 pb3 {'out1' if sense else 'vctrl'} vdd 0 charge_pump",
        f"Xpump2 up2 dn2 0 {codes} pb0 pb1 pb2 pb3 vctrl vdd 0 charge_pump",
        "Xbias pb0 pb1 pb2 pb3 vdd 0 bias_gen",
        "Xfilter vctrl 0 0 0 vdd 0 loop_filter",
    ]
    if sense:
        lines.append("Vsense1 out1 vctrl 0")
    for net in [f"{side}{phase}" for side in ("up", "dn") for phase in PULSE_PHASES] + ["up1", "dn1", "up2", "dn2"]:
        lines.append(f"Cw_{net} {net} 0 {{wire_cap}}")
    return lines


def pulse_held_nodes(netlist, sense=False):
    """Internal nodes and undriven output nets of the blocks that the pulse runs start in state."""
    # imported here, since benches.loop imports this module
    from benches.loop import subckt_nodes
    driven = {"vdd", "0", "vctrl", "out1", "pump_x2", "pump2_en", "pfd_en", "pfd_off"}
    driven.update(f"code{bit}" for bit in range(6))
    driven.update(f"{side}{phase}" for side in "rv" for phase in PULSE_PHASES)
    nodes = []
    for line in pulse_blocks(["pfd_en"] * 4, sense):
        fields = line.split()
        if not line.startswith("X"):
            continue
        ports, inner = subckt_nodes(netlist, fields[-1])
        nodes += [f"{fields[0].lower()}.{node}" for node in inner if node not in ports]
        nodes += [net for net in fields[1:-1] if net not in driven and net not in nodes]
    return nodes


def pulse_segment_ends(holds_v, first=PULSE_STARTUP_FIRST["tt"]):
    """End (s) of each start-up segment; a segment that moves the hold settles as long as the first."""
    spans = [first if index == 0 or hold != holds_v[index - 1] else PULSE_STARTUP_NEXT
             for index, hold in enumerate(holds_v)]
    return np.cumsum(spans)


def pulse_startup_body(vdd, holds_v, settings, sense=False, first=PULSE_STARTUP_FIRST["tt"]):
    """The quiet blocks with the PFDs off, each setting's pins and hold (V) in its own segment."""
    ends = pulse_segment_ends(holds_v, first)
    lines = [".options method=gear",
             "Vsupply vdd 0 PWL(0 0 20n {vdd})",
             "Vpfd_en pfd_en 0 0"]
    lines += [f"V{side}{phase} {side}{phase} 0 0" for side in "rv" for phase in PULSE_PHASES]
    levels = [pulse_pins(code, x2) for code, x2 in settings]
    for pin in levels[0]:
        points = ["0 0", f"20n {vdd * levels[0][pin]:.5f}"]
        for index in range(1, len(settings)):
            edge = ends[index - 1]
            points += [f"{edge:.5e} {vdd * levels[index - 1][pin]:.5f}",
                       f"{edge + PULSE_STARTUP_EDGE:.5e} {vdd * levels[index][pin]:.5f}"]
        lines += [f"V{pin} {pin}_src 0 PWL({' '.join(points)})", f"R{pin} {pin}_src {pin} 1k"]
    lines += pulse_blocks(["pfd_en"] * 4, sense)

    # vctrl held without the 100 Ohm, so that the pumps settle at exactly the level of the runs
    if len(set(holds_v)) == 1:
        lines.append(f"Vhold vctrl 0 {holds_v[0]:.5f}")
    else:
        points = [f"0 {holds_v[0]:.5f}"]
        for index in range(1, len(settings)):
            edge = ends[index - 1]
            points += [f"{edge:.5e} {holds_v[index - 1]:.5f}", f"{edge + PULSE_STARTUP_EDGE:.5e} {holds_v[index]:.5f}"]
        lines.append(f"Vhold vctrl 0 PWL({' '.join(points)})")
    lines.append(f".ic v(xfilter.cz)={holds_v[0]:.5f}")
    return "\n".join(lines)


def pulse_probe(node, segment, at):
    return f"{at}{segment}_" + re.sub(r"\W", "_", node)


def pulse_startup_control(nodes, holds_v, step, first=PULSE_STARTUP_FIRST["tt"]):
    ends = pulse_segment_ends(holds_v, first)
    lines = [f"tran {step:.3e} {ends[-1]:.6e} 0 {step:.3e} uic"]
    for segment, end in enumerate(ends):
        for node in nodes:
            lines.append(f"meas tran {pulse_probe(node, segment, 'end')} find v({node}) at={end:.6e}")
            lines.append(f"meas tran {pulse_probe(node, segment, 'check')} find v({node}) "
                         f"at={end - PULSE_STARTUP_CHECK:.6e}")
    return "\n".join(lines)


def pulse_settled_states(found, nodes, count):
    """{node: volts} at the end of each segment; a node still moving by more than PULSE_SETTLED raises.

    The stacks of the off DAC bits float and drift with no effect on the current, so only the
    bias nets and the pumps' mirror, cascode, hold and dump nodes are checked."""
    watched = ["pb0", "pb1"] + [f"{pump}.{node}" for pump in ("xpump1", "xpump2")
                                for node in ("gp", "gn", "pcas", "ncas", "rd_up", "rd_dn", "dump")]
    missing = [node for node in watched if node not in nodes]
    if missing:
        raise ngspice.SimulationError(f"pulse start-up has no node {', '.join(missing)}")
    states = []
    for segment in range(count):
        state, moving = {}, []
        for node in nodes:
            end = found[pulse_probe(node, segment, "end")]
            check = found[pulse_probe(node, segment, "check")]
            if not (math.isfinite(end) and math.isfinite(check)):
                raise ngspice.SimulationError(f"pulse start-up left {node} at {end!r}")
            if node in watched and abs(end - check) > PULSE_SETTLED:
                moving.append(f"{node} {1e3 * (end - check):+.2f} mV")
            state[node] = end
        if moving:
            raise ngspice.SimulationError(f"pulse start-up segment {segment} not settled: " + ", ".join(moving))
        states.append(state)
    return states


def pulse_body(vdd, hold_v, code, x2, state, delays=PULSE_DELAYS, sense=False):
    stop = pulse_stop(delays)
    lines = [".options method=trap", "Vsupply vdd 0 {vdd}"]

    # SOURCES
    lines += [f"Vref_r ref_r_src 0 {pulse_clock(False, stop)}", "Rref_r ref_r_src ref_r 100",
              f"Vref_v ref_v_src 0 {pulse_clock(True, stop, delays)}", "Rref_v ref_v_src ref_v 100",
              f"Vrst rst_src 0 PWL(0 {{vdd}} {PULSE_RELEASE:.4g} {{vdd}} {PULSE_RELEASE + 40e-12:.4g} 0)",
              "Rrst rst_src rst 1k"]

    # QUADRATURE PATHS
    lines += ["Xbuf_r ref_r rclk rclkb clk_ref_r vdd 0 ref_buffer",
              "Xbuf_v ref_v vclk vclkb clk_ref_v vdd 0 ref_buffer",
              "Cref_r clk_ref_r 0 2f", "Cref_v clk_ref_v 0 2f",
              "Xquad_r rclk rclkb rst r0 r90 r180 r270 vdd 0 quad_divider",
              "Xquad_v vclk vclkb rst v0 v90 v180 v270 vdd 0 quad_divider"]

    # DETECTOR AND PUMPS
    lines += [f"Vpfd_en pfd_en_src 0 PWL(0 0 {PULSE_ENABLE:.4g} 0 {PULSE_ENABLE + 40e-12:.4g} {{vdd}})",
              "Rpfd_en pfd_en_src pfd_en 1k",
              "Vpfd_off pfd_off_src 0 0", "Rpfd_off pfd_off_src pfd_off 1k"]
    for pin, level in pulse_pins(code, x2).items():
        lines += [f"V{pin} {pin}_src 0 {vdd * level:.5f}", f"R{pin} {pin}_src {pin} 1k"]
    enables = ["pfd_en", "pfd_off", "pfd_en", "pfd_off"] if x2 else ["pfd_en"] * 4
    lines += pulse_blocks(enables, sense)

    # FILTER HELD
    # The hold source takes the net charge at vctrl, and Cz starts at the held level. Charge that
    # reaches Cz through R or from its own switches is added from the change of v(cz).
    lines += [f"Vhold hold_src 0 {hold_v:.5f}", f"Rhold hold_src vctrl {HOLD_OHMS}"]

    # START STATE
    # .ic holds these nodes in the operating point, so every device starts with its own charge
    held = {**state, "vctrl": hold_v, "xfilter.cz": hold_v, **({"out1": hold_v} if sense else {})}
    lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in held.items()))
    return "\n".join(lines)


def charge_control(max_step, stop_s, windows):
    """tran to stop_s, then the hold source's charge and the vctrl and Cz readings of each window."""
    lines = [f"tran 1p {stop_s:.6e} 0 {max_step:.3e}"]
    for index, (start, stop) in enumerate(windows):
        span = f"from={start:.6e} to={stop:.6e}"
        lines += [f"meas tran charge{index} integ i(Vhold) {span}",
                  f"meas tran vctrl_mean{index} avg v(vctrl) {span}",
                  f"meas tran vctrl_start{index} find v(vctrl) at={start:.6e}",
                  f"meas tran vctrl_stop{index} find v(vctrl) at={stop:.6e}",
                  f"meas tran cz_start{index} find v(xfilter.cz) at={start:.6e}",
                  f"meas tran cz_stop{index} find v(xfilter.cz) at={stop:.6e}"]
    lines += ["let filter_cz = @c.xfilter.c1[capacitance]",
              "let filter_cp = @c.xfilter.c2[capacitance]",
              'echo "filter_cz = $&filter_cz"',
              'echo "filter_cp = $&filter_cp"']
    return "\n".join(lines)


def pulse_control(max_step, delays=PULSE_DELAYS):
    return charge_control(max_step, pulse_stop(delays), [pulse_window(index) for index in range(len(delays))])


def pulse_measure_names(delays=PULSE_DELAYS):
    names = ["filter_cz", "filter_cp"]
    for index in range(len(delays)):
        names += [f"{key}{index}" for key in
                  ("charge", "vctrl_mean", "vctrl_start", "vctrl_stop", "cz_start", "cz_stop")]
    return names


def pulse_charges(found, hold_v, vdd, comparisons, delays=PULSE_DELAYS):
    """Net charge per comparison (C) into the held filter in each window of one run."""
    missing = [name for name in pulse_measure_names(delays) if name not in found]
    if missing:
        raise ngspice.SimulationError(f"pulse run has no {missing[0]}")
    charges = []
    for index in range(len(delays)):
        held = found[f"vctrl_mean{index}"]
        if abs(held - hold_v) > 0.01 * vdd:
            raise ngspice.SimulationError(f"vctrl at {held:.4f} V, not held at {hold_v:.4f} V in window {index}")
        total = (found[f"charge{index}"]
                 + found["filter_cz"] * (found[f"cz_stop{index}"] - found[f"cz_start{index}"])
                 + found["filter_cp"] * (found[f"vctrl_stop{index}"] - found[f"vctrl_start{index}"]))
        charges.append(total / comparisons)
    return charges


def pulse_slope(delays_s, charges_c, gain_delays_s=PULSE_GAIN_DELAYS):
    """Pulse current (A): the least-squares slope of charge per comparison against delay over the
    leading windows of the plan, which must be gain_delays_s in that order.

    The charge must rise with the delay over the whole curve, since a later V widens UP; a curve
    that does not, a plan that opens otherwise, or a missing or non-finite point raises FitError."""
    delays = np.asarray(delays_s, dtype=float)
    charges = np.asarray(charges_c, dtype=float)
    gain = np.asarray(gain_delays_s, dtype=float)
    if delays.ndim != 1 or delays.shape != charges.shape:
        raise FitError(f"{delays.size} delays against {charges.size} charges")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(charges))):
        raise FitError("pulse curve holds a missing or non-finite point")
    if gain.size < 3 or delays.size < gain.size or not np.allclose(delays[:gain.size], gain, rtol=0, atol=1e-15):
        raise FitError(f"pulse plan does not open with the gain windows "
                       f"{', '.join(f'{delay * 1e12:+g}' for delay in gain)} ps")
    order = np.argsort(delays)
    if np.any(np.diff(delays[order]) <= 0):
        raise FitError("pulse curve repeats a delay")
    if np.any(np.diff(charges[order]) <= 0):
        raise FitError("charge does not rise with the delay of V at every step of the pulse curve")
    slope, _ = np.polyfit(delays[:gain.size], charges[:gain.size], 1)
    return float(slope)


def pulse_row(code, x2, hold_v, delays_s, charges_c, dc_current_a):
    """One fitted setting: the pulse current, its ratio to the DC current, and the whole curve."""
    if not dc_current_a > 0:
        raise FitError(f"DC current {dc_current_a!r} A at code {code}")
    slope = pulse_slope(delays_s, charges_c)
    return {"code": int(code), "x2": int(x2), "hold_v": float(hold_v), "pulse_current_a": slope,
            "dc_current_a": float(dc_current_a), "ratio": slope / dc_current_a,
            "gain_delays_s": [float(d) for d in PULSE_GAIN_DELAYS],
            "delays_s": [float(d) for d in delays_s], "charges_c": [float(q) for q in charges_c]}


def dc_pump1_current(pumps, code, x2):
    current = 0.5 * (pumps["pump1_up_current_a"][code] + pumps["pump1_dn_current_a"][code])
    return current * (pumps["pump1_x2_ratio"] if x2 else 1.0)


def pulse_reset_control(vdd, index, phases=PULSE_PHASES):
    """meas lines of the UP and DN pulse width of every PFD at its comparison in window index of a
    double-sampling pulse run, and their names."""
    start, _ = pulse_window(index)
    lines, names = [], []
    for side in ("up", "dn"):
        for phase in phases:
            name, node, level = f"reset_{side}{phase}", f"v({side}{phase})", vdd / 2
            lines.append(f"meas tran {name} trig {node} val={level:.5f} rise=1 td={start:.6e} "
                         f"targ {node} val={level:.5f} fall=1 td={start:.6e}")
            names.append(name)
    return "\n".join(lines), names


def pulse_reset_delay(found, names):
    """Mean of the pulse widths (s) that pulse_reset_control reads; a width outside RESET_RANGE raises."""
    widths = []
    for name in names:
        if name not in found:
            raise ngspice.SimulationError(f"pulse run has no {name}")
        width = found[name]
        if not RESET_RANGE[0] <= width <= RESET_RANGE[1]:
            raise ngspice.SimulationError(f"{name} of {width * 1e12:.1f} ps is no reset")
        widths.append(width)
    if not widths:
        raise ngspice.SimulationError("no reset pulse read")
    return float(np.mean(widths))


def pulse_gain_field(rows):
    """Parameters.pump1_pulse_gain from pulse_gain's rows: [code, x2, hold_v, ratio]."""
    return [[row["code"], row["x2"], row["hold_v"], row["ratio"]] for row in rows]


def pulse_settings(settings):
    """Distinct (code, x2) pairs, x2 off first, each code 0..63 and x2 0 or 1."""
    found = set()
    for setting in settings:
        try:
            code, x2 = setting
        except (TypeError, ValueError):
            raise FitError(f"pulse setting {setting!r} is not (code, x2)") from None
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < parameters.CODES:
            raise FitError(f"pulse setting code {code!r} is not 0..63")
        if x2 not in (0, 1):
            raise FitError(f"pulse setting x2 {x2!r} is not 0 or 1")
        found.add((int(code), int(x2)))
    if not found:
        raise FitError("no pulse settings")
    return sorted(found, key=lambda pair: (pair[1], pair[0]))


def pulse_states(ctx, holds_v, settings, sense=False):
    """Settled start state of each pulse run, from one start-up transient with a segment for each
    hold (V) and (code, x2) of settings, in that order."""
    if len(holds_v) != len(settings) or not settings:
        raise FitError(f"{len(holds_v)} holds against {len(settings)} pulse settings")
    nodes = pulse_held_nodes(ctx.netlist.read_text(), sense)
    first = PULSE_STARTUP_FIRST[ctx.corner["process"]]
    body = pulse_startup_body(ctx.vdd, holds_v, settings, sense, first)
    step = PULSE_STARTUP_STEP[ctx.corner["process"]]
    try:
        log = ngspice.run(ctx, "pulse_startup", body, pulse_startup_control(nodes, holds_v, step, first))
    except ngspice.SimulationError as error:
        if "timestep too small" not in str(error).lower() or step <= PULSE_STARTUP_FALLBACK:
            raise
        log = ngspice.run(ctx, "pulse_startup_fallback", body,
                          pulse_startup_control(nodes, holds_v, PULSE_STARTUP_FALLBACK, first))
    names = [pulse_probe(node, segment, at) for segment in range(len(settings)) for node in nodes
             for at in ("end", "check")]
    return pulse_settled_states(ngspice.measures(log, names), nodes, len(settings))


def pulse_run(ctx, name, hold_v, code, x2, state, delays=PULSE_DELAYS, sense=False, extra="", max_step=None):
    """Net charge per comparison (C) in each window of one pulse run; extra is added to its control,
    and max_step (s) defaults to the corner's PULSE_MAX_STEP."""
    control = pulse_control(PULSE_MAX_STEP[ctx.corner["process"]] if max_step is None else max_step, delays)
    log = ngspice.run(ctx, name, pulse_body(ctx.vdd, hold_v, code, x2, state, delays, sense),
                      control + ("\n" + extra if extra else ""))
    found = ngspice.measures(log, pulse_measure_names(delays))
    return pulse_charges(found, hold_v, ctx.vdd, pulse_comparisons(x2), delays)


def pulse_gain(ctx, hold_v, settings, pumps=None, delays=PULSE_DELAYS, extra=""):
    """Pulse fit of each (code, x2) in settings with vctrl held at hold_v (V).

    Returns one pulse_row a setting. pumps (a pump_fit) gives the DC current for the ratio; without
    it the DC current is measured here at the same hold. delays (s, V against R) must open with
    PULSE_GAIN_DELAYS, from which the gain is read; a setting with x2 other than PULSE_CURVE_X2 reads
    those windows alone. extra is added to the control of every pulse run."""
    count = len(PULSE_GAIN_DELAYS)
    if len(delays) < count or not np.allclose(delays[:count], PULSE_GAIN_DELAYS, rtol=0, atol=1e-15):
        raise FitError(f"pulse delays {delays} do not open with the gain windows {PULSE_GAIN_DELAYS}")
    settings = pulse_settings(settings)
    pumps = pump_currents(ctx, hold_v) if pumps is None else pumps
    states = pulse_states(ctx, [hold_v] * len(settings), settings)

    def setting_row(setting, state):
        code, x2 = setting
        plan = delays if x2 == PULSE_CURVE_X2 else delays[:count]
        options = {"extra": extra} if extra else {}
        charges = pulse_run(ctx, f"pulse_code{code:02d}_x2{x2}", hold_v, code, x2, state, plan, **options)
        return pulse_row(code, x2, hold_v, plan, charges, dc_pump1_current(pumps, code, x2))

    return [setting_row(setting, state) for setting, state in zip(settings, states)]


# QUADRATURE SPACINGS

def clock_body(vdd):
    """Both clock paths without mismatch: reference chain, and the feedback divider from a ring-like tap."""
    body = clock_path.header_lines()
    body += clock_path.ref_chain(vdd)
    body += clock_path.pfd_loads() + clock_path.ck_driver("ck", quad_skew.FB_CLOCK, vdd)
    body += clock_path.dc_pin("n_sel0", 0, vdd) + clock_path.dc_pin("n_sel1", 0, vdd)
    body += clock_path.dc_pin("fb_reset", 0, vdd)
    body += """
Xfbdiv ck n_sel0 n_sel1 fb_reset r0 fb fbb qrst vdd 0 feedback_divider
Cclk_fb fb 0 1f
Xqfb fb fbb qrst v0 v90 v180 v270 vdd 0 quad_divider
"""
    return body


def quad_spacings(ctx):
    """Nominal spacings (s) R0-R90 .. R270-R0 and V0-V90 .. V270-V0 at the corner."""
    name = "clock_path"
    nodes = ["r0", "r90", "r180", "r270", "v0", "v90", "v180", "v270"]
    (ctx.workdir / f"{name}.txt").unlink(missing_ok=True)
    ngspice.run(ctx, name, clock_body(ctx.vdd),
                clock_path.tran_control(quad_skew.STOP, nodes, f"{name}.txt", quad_skew.MAX_STEP))
    table = clock_path.load_table(ctx.workdir / f"{name}.txt", nodes)
    waves = [table[node] for node in nodes]
    level = ctx.vdd / 2
    reference = quad_skew.spacings_once(table["t"], waves[:4], level)
    feedback = quad_skew.spacings_once(table["t"], waves[4:], level)
    return ([quad_skew.NOMINAL + value for value in reference],
            [quad_skew.NOMINAL + value for value in feedback])


# FIT

def fit_parameters(vdd, volts, table, pumps, reset_delay_s, spacings, filter_rcc, generator=""):
    """Parameters of the loop model from the block measurements.

    volts (V) and table (Hz, one row a band, None for a band not measured) from band_table, pumps
    from pump_fit, reset_delay_s (s), spacings (reference, feedback) in s, filter_rcc (R in Ohm, Cz
    and Cp in F) after their scales.
    """
    check_band_table(volts, table)
    reference, feedback = (list(map(float, side)) for side in spacings)
    resistance, cz, cp = filter_rcc
    try:
        return parameters.Parameters(
            reference_frequency_hz=F_REF, divide_ratio=12, mode_code=2, supply_v=vdd,
            band_control_points_v=[float(v) for v in volts],
            band_frequencies_hz=[None if row is None else [float(f) for f in row] for row in table],
            pump_unit_current_a=pumps["pump_unit_current_a"],
            pump1_up_current_a=pumps["pump1_up_current_a"], pump1_dn_current_a=pumps["pump1_dn_current_a"],
            pump2_up_current_a=pumps["pump2_up_current_a"], pump2_dn_current_a=pumps["pump2_dn_current_a"],
            pump1_x2_ratio=pumps["pump1_x2_ratio"], vctrl_leakage_a=pumps["vctrl_leakage_a"],
            pfd_reset_delay_s=reset_delay_s, filter_r_ohm=resistance, filter_cz_f=cz, filter_cp_f=cp,
            reference_quad_spacings_s=reference, feedback_quad_spacings_s=feedback,
            generator=generator)
    except parameters.ParameterError as error:
        raise FitError(f"fit gives bad parameters: {error}") from None
