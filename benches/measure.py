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

SPUR_PERIODS = 8         # periods of the lowest offset in a spur window
# A window that still carries a start transient is refused. The carrier is fitted with a cubic
# beside the line, and the cubic may bend away from a line by at most this much. A bend leaks
# 1 to 2% of its size into the 200 MHz line of a 40 ns window, so 0.25 ps of bend moves a
# -60 dBc reading at 4.8 GHz by under 0.7 dB.
SETTLED_BEND = 0.25e-12  # s
BEND_ORDER = 3


class UnsettledWindow(ValueError):
    pass


def spur_design(count, times, offsets, order):
    scaled = count / count[-1]
    columns = [scaled ** power for power in range(order + 1)]
    for offset in offsets:
        columns += [np.cos(2 * np.pi * offset * times), np.sin(2 * np.pi * offset * times)]
    design = np.column_stack(columns)
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("window too short to separate the offsets")
    return design


def spur_dbc(crossing_times, start, stop, offsets=(200e6, 400e6, 800e6)):
    """Largest phase-modulation sideband in dBc, and each offset's level.

    The carrier is the line alone. Raises UnsettledWindow when the window holds a settling tail.
    """
    check_window(start, stop)
    if not offsets or min(offsets) <= 0:
        raise ValueError("offsets must be positive")
    if (stop - start) * min(offsets) < SPUR_PERIODS * (1 - 1e-6):
        raise ValueError(f"window of {(stop - start) * 1e9:.1f} ns holds fewer than {SPUR_PERIODS} periods "
                         f"of {min(offsets) / 1e6:.0f} MHz")
    crossing_times = np.asarray(crossing_times, dtype=float)
    if crossing_times.ndim != 1 or not np.all(np.isfinite(crossing_times)):
        raise ValueError("crossing times must be a 1-D array of finite values")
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
    shift = times - times[0]
    solution = np.linalg.lstsq(spur_design(count, times, offsets, 1), shift, rcond=None)[0]
    levels = {}
    for index, offset in enumerate(offsets):
        cosine, sine = solution[2 + 2 * index], solution[3 + 2 * index]
        beta = 2 * np.pi * math.hypot(cosine, sine) / period
        levels[offset] = 20 * math.log10(beta / 2) if beta > 0 else -math.inf

    bend = carrier_bend(times, offsets)
    if not bend <= SETTLED_BEND:
        raise UnsettledWindow(f"carrier bends by {bend * 1e12:.3f} ps over [{start * 1e9:.2f}, {stop * 1e9:.2f}] ns, "
                              f"more than {SETTLED_BEND * 1e12:.2f} ps, so the loop is not settled there")
    return max(levels.values()), levels


def carrier_bend(times, offsets):
    """Largest departure (s) from a line of a cubic carrier trend fitted beside the offsets."""
    times = np.asarray(times, dtype=float)
    count = np.arange(times.size, dtype=float)
    solution = np.linalg.lstsq(spur_design(count, times, offsets, BEND_ORDER), times - times[0], rcond=None)[0]
    scaled = count / count[-1]
    trend = np.polyval(solution[BEND_ORDER::-1], scaled)
    return float(np.max(np.abs(trend - np.polyval(np.polyfit(scaled, trend, 1), scaled))))


def phase_crossings(time, in_phase, quadrature, multiple=1):
    """Times at which multiple times the phase of (in_phase, quadrature) passes a whole cycle."""
    time = np.asarray(time, dtype=float)
    in_phase, quadrature = np.asarray(in_phase, dtype=float), np.asarray(quadrature, dtype=float)
    if time.ndim != 1 or time.shape != in_phase.shape or time.shape != quadrature.shape or time.size < 2:
        raise ValueError("time and both states must be 1-D arrays of equal length")
    if multiple < 1:
        raise ValueError("multiple must be at least 1")
    if np.any(np.hypot(in_phase, quadrature) <= 0):
        raise ValueError("oscillator state passes through zero")
    cycles = multiple * np.unwrap(np.arctan2(quadrature, in_phase)) / (2 * np.pi)
    if np.any(np.diff(cycles) <= 0):
        raise ValueError("oscillator phase does not advance at every point")
    whole = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles, time)


def ripple_lines(time, signal, start, stop, offsets=(200e6, 400e6, 800e6), step=1e-12):
    """Amplitude of each offset's line in a signal over [start, stop), with a line for its trend.

    The signal is resampled at a fixed step first, since simulator points crowd at the edges.
    """
    check_window(start, stop)
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be 1-D arrays of equal length")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start}, {stop}] is outside the data [{time[0]}, {time[-1]}]")
    if not offsets or min(offsets) <= 0 or max(offsets) >= 0.5 / step:
        raise ValueError("offsets must lie between zero and half the resampling rate")
    grid = np.arange(start, stop, step)
    values = np.interp(grid, time, signal)
    scaled = (grid - start) / (stop - start)
    columns = [np.ones_like(grid), scaled]
    for offset in offsets:
        columns += [np.cos(2 * np.pi * offset * grid), np.sin(2 * np.pi * offset * grid)]
    design = np.column_stack(columns)
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("window too short to separate the offsets")
    solution = np.linalg.lstsq(design, values, rcond=None)[0]
    return {offset: math.hypot(solution[2 + 2 * k], solution[3 + 2 * k]) for k, offset in enumerate(offsets)}


def ripple_spur_dbc(amplitudes, gain_hz_per_v):
    """Phase-modulation sideband of each ripple line, Kvco Am / (2 fm), in dBc, and the largest."""
    if not math.isfinite(gain_hz_per_v) or gain_hz_per_v <= 0:
        raise ValueError(f"oscillator gain {gain_hz_per_v} Hz/V must be positive")
    if not amplitudes:
        raise ValueError("no ripple lines")
    levels = {}
    for offset, amplitude in amplitudes.items():
        if not math.isfinite(amplitude) or amplitude < 0 or offset <= 0:
            raise ValueError(f"ripple line {amplitude} V at {offset} Hz")
        sideband = gain_hz_per_v * amplitude / (2 * offset)
        levels[offset] = 20 * math.log10(sideband) if sideband > 0 else -math.inf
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
