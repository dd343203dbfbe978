import math
import pathlib

import numpy as np

EDGES = ("rise", "fall")


# WAVEFORM FILES

def load_wrdata(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    names = lines[0]
    if len(names) < 2:
        raise ValueError(f"{path}: header has fewer than two columns")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column name in header")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise ValueError(f"{path}: header is missing (set wr_vecnames before wrdata)")
    if len(lines) < 2:
        raise ValueError(f"{path} has a header and no data")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path} line {number}: non-numeric value") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path} line {number}: non-finite value")
        rows.append(row)

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: first column is not strictly increasing")
    data = {name: table[:, index] for index, name in enumerate(names)}

    # A DC sweep names its scale v-sweep, so the first column is also stored as time
    data["time"] = table[:, 0]
    return data


# EDGES

def crossings(time, signal, level, edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError("time and signal must be 1-D arrays of equal length")
    if time.size < 2:
        return np.array([])

    before, after = signal[:-1], signal[1:]
    if edge == "rise":
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def in_window(edges, start, stop):
    edges = np.sort(np.asarray(edges, dtype=float))
    return edges[(edges >= start) & (edges < stop)]


def every_nth(edges, step, first=0):
    if step < 1 or first < 0:
        raise ValueError("step must be at least 1 and first must not be negative")
    return np.asarray(edges, dtype=float)[first::step]


def nearest(reference, times):
    reference = np.sort(np.asarray(reference, dtype=float))
    if reference.size == 0:
        raise ValueError("no reference edges")
    times = np.asarray(times, dtype=float)
    above = np.clip(np.searchsorted(reference, times), 0, reference.size - 1)
    below = np.clip(above - 1, 0, reference.size - 1)
    pick_below = np.abs(times - reference[below]) <= np.abs(reference[above] - times)
    return np.where(pick_below, reference[below], reference[above])


def check_window(start, stop):
    if not stop > start:
        raise ValueError(f"window [{start}, {stop}] is empty")


# PHASE ERROR AND LOCK

def static_phase_error(ref_edges, fb_edges, start, stop):
    check_window(start, stop)
    if len(ref_edges) != 4 or len(fb_edges) != 4:
        raise ValueError("need four reference and four feedback phases")

    # Average each detector first, so an extra edge of one phase at the window end weighs no more
    means = []
    for phase, (reference, feedback) in enumerate(zip(ref_edges, fb_edges)):
        if len(reference) < 2:
            raise ValueError(f"reference phase {phase * 90} has fewer than two edges")
        # A V edge more than half a period past the last R edge (or before the first) belongs to
        # an R edge the data does not hold, and would pair with one a whole period off
        half = float(np.median(np.diff(np.sort(reference)))) / 2
        edges = in_window(feedback, max(start, np.min(reference) - half), min(stop, np.max(reference) + half))
        if edges.size == 0:
            raise ValueError(f"feedback phase {phase * 90} has no edge in the window")
        means.append(np.mean(edges - nearest(reference, edges)))
    return float(np.mean(means))


def spe_figure(signed):
    return abs(signed)


def lock_check(ref_edges, fb_edges, start, stop, ppm=30):
    check_window(start, stop)
    reference = in_window(ref_edges, start, stop)
    if reference.size < 2:
        raise ValueError("fewer than two reference edges in the window")
    period = float(np.median(np.diff(reference)))
    feedback = in_window(fb_edges, start, stop)
    if feedback.size < 2:
        return False, math.inf, int(reference.size - feedback.size)

    # Unwrap so that a frequency error shows as a ramp and not as a sawtooth
    phase = feedback - nearest(ref_edges, feedback)
    phase = np.unwrap(phase, period=period)
    slope = np.polyfit(feedback, phase, 1)[0]
    drift = abs(slope) * (stop - start)

    # Shift the feedback window by the median phase, so a lagging edge at the window end still counts
    offset = float(np.median(phase))
    counted = in_window(fb_edges, start + offset, stop + offset)
    long_periods = int(np.count_nonzero(np.diff(counted) > 1.5 * period))
    missing = max(abs(int(reference.size - counted.size)), long_periods)

    locked = missing == 0 and drift < ppm * 1e-6 * (stop - start)
    return bool(locked), float(drift), missing


# SPURS

def spur_dbc(crossing_times, start, stop, offsets=(200e6, 400e6, 800e6), trend=1):
    """Largest phase-modulation sideband in dBc, and each offset's level.

    trend is the order of the polynomial in the cycle count that carries the carrier; above 1 it
    also takes up a slow settling tail, which would otherwise leak into the lowest offset.
    """
    # Leakage from other offsets is smallest when the window holds whole periods of the lowest offset
    check_window(start, stop)
    if trend < 1:
        raise ValueError("trend must be at least 1, the carrier's own line")
    times = in_window(crossing_times, start, stop)
    if times.size < 3:
        raise ValueError("fewer than two output cycles in the window")
    count = np.arange(times.size, dtype=float)
    period = np.polyfit(count, times, 1)[0]
    if period <= 0:
        raise ValueError("crossing times do not advance")
    for offset in offsets:
        if not 0 < offset < 0.5 / period:
            raise ValueError(f"offset {offset} Hz is outside (0, carrier / 2)")

    # Fit the carrier line and every offset together, since over a finite window they are not orthogonal
    scaled = count / count[-1]
    columns = [scaled ** order for order in range(trend + 1)]
    for offset in offsets:
        columns += [np.cos(2 * np.pi * offset * times), np.sin(2 * np.pi * offset * times)]
    design = np.column_stack(columns)
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("window too short to separate the offsets")
    solution = np.linalg.lstsq(design, times - times[0], rcond=None)[0]

    levels = {}
    for index, offset in enumerate(offsets):
        cosine, sine = solution[trend + 1 + 2 * index], solution[trend + 2 + 2 * index]
        beta = 2 * np.pi * math.hypot(cosine, sine) / period
        levels[offset] = 20 * math.log10(beta / 2) if beta > 0 else -math.inf
    return max(levels.values()), levels


# POWER

def mean_power(time, supply_current, vdd, start, stop):
    check_window(start, stop)
    time = np.asarray(time, dtype=float)
    current = np.asarray(supply_current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be 1-D arrays of equal length")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start}, {stop}] is outside the data [{time[0]}, {time[-1]}]")

    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    charge = np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2
    return abs(charge / (stop - start)) * vdd


# STEP RESPONSE

def group_mean(values, size):
    values = np.asarray(values, dtype=float)
    if size < 1 or values.size < size:
        raise ValueError("need at least one whole group")
    whole = values.size // size * size
    return values[:whole].reshape(-1, size).mean(axis=1)


def about_settled_mean(times, values, start, stop):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape:
        raise ValueError("times and values must have equal length")
    check_window(start, stop)
    settled = values[(times >= start) & (times < stop)]
    if settled.size == 0:
        raise ValueError("no sample in the settled window")
    return values - settled.mean()


def step_mismatch(times, first, second, step, start, stop):
    if step == 0:
        raise ValueError("step must not be zero")
    first = about_settled_mean(times, first, start, stop)
    second = about_settled_mean(times, second, start, stop)
    return float(np.max(np.abs(first - second)) / abs(step))
