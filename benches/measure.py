import math
import pathlib

import numpy as np

from model.figures import (about_settled_mean, check_window, group_mean, in_window, lock_check,  # noqa: F401
                           model_error_pct, nearest, period_response, static_phase_error, step_mismatch)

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


def every_nth(edges, step, first=0):
    if step < 1 or first < 0:
        raise ValueError("step must be at least 1 and first must not be negative")
    return np.asarray(edges, dtype=float)[first::step]


# PHASE ERROR AND LOCK

def spe_figure(signed):
    return abs(signed)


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
