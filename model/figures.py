import math

import numpy as np


# WINDOWS AND EDGES

def check_window(start, stop):
    if not stop > start:
        raise ValueError(f"window [{start}, {stop}] is empty")


def in_window(edges, start, stop):
    edges = np.sort(np.asarray(edges, dtype=float))
    return edges[(edges >= start) & (edges < stop)]


def nearest(reference, times):
    reference = np.sort(np.asarray(reference, dtype=float))
    if reference.size == 0:
        raise ValueError("no reference edges")
    times = np.asarray(times, dtype=float)
    above = np.clip(np.searchsorted(reference, times), 0, reference.size - 1)
    below = np.clip(above - 1, 0, reference.size - 1)
    pick_below = np.abs(times - reference[below]) <= np.abs(reference[above] - times)
    return np.where(pick_below, reference[below], reference[above])


# LOCK AND STATIC PHASE ERROR

def lock_check(ref_edges, fb_edges, start, stop, ppm=30):
    """(locked, drift in s over the window, missing cycles) of the divided clock against the reference."""
    check_window(start, stop)
    reference = in_window(ref_edges, start, stop)
    if reference.size < 2:
        raise ValueError("fewer than two reference edges in the window")
    period = float(np.median(np.diff(reference)))
    feedback = in_window(fb_edges, start, stop)
    if feedback.size < 2:
        return False, math.inf, int(reference.size - feedback.size)

    # unwrapped, so that a frequency error shows as a ramp and not as a sawtooth
    phase = feedback - nearest(ref_edges, feedback)
    phase = np.unwrap(phase, period=period)
    slope = np.polyfit(feedback, phase, 1)[0]
    drift = abs(slope) * (stop - start)

    # the feedback window moves by the median phase, so a lagging edge at the window end still counts
    offset = float(np.median(phase))
    counted = in_window(fb_edges, start + offset, stop + offset)
    long_periods = int(np.count_nonzero(np.diff(counted) > 1.5 * period))
    missing = max(abs(int(reference.size - counted.size)), long_periods)

    locked = missing == 0 and drift < ppm * 1e-6 * (stop - start)
    return bool(locked), float(drift), missing


def lock_time_s(ref_rising_s, fb_rising_s, start_s, stop_s, window_s=40e-9, ppm=30):
    """Earliest reference rising edge t from start_s on such that every window of window_s that
    starts on a reference edge in [t, stop_s - window_s] passes lock_check, or None if none does."""
    check_window(start_s, stop_s)
    if not window_s > 0 or not ppm > 0:
        raise ValueError(f"window {window_s!r} s and ppm {ppm!r} must be positive")
    reference = np.sort(np.asarray(ref_rising_s, dtype=float))
    starts = reference[(reference >= start_s) & (reference <= stop_s - window_s)]
    if starts.size == 0:
        raise ValueError(f"no reference edge starts a {window_s:.3e} s window in [{start_s}, {stop_s}]")
    period = float(np.median(np.diff(reference)))

    # Each window is read half a period early. Its ends then fall between reference edges, so that
    # a drifting divided clock does not gain or lose an edge at an end that lies on a reference edge.
    passed = np.array([lock_check(reference, fb_rising_s, start - 0.5 * period, start + window_s - 0.5 * period,
                                  ppm)[0] for start in starts])
    failed = np.nonzero(~passed)[0]
    if failed.size == 0:
        return float(starts[0])
    if failed[-1] == starts.size - 1:
        return None
    return float(starts[failed[-1] + 1])


def static_phase_error(ref_edges, fb_edges, start, stop):
    """Mean of t(Vk) - t(Rk) over the four detectors and the window, positive with V lagging."""
    check_window(start, stop)
    if len(ref_edges) != 4 or len(fb_edges) != 4:
        raise ValueError("need four reference and four feedback phases")

    # each detector is averaged first, so an extra edge of one phase at the window end weighs no more
    means = []
    for phase, (reference, feedback) in enumerate(zip(ref_edges, fb_edges)):
        if len(reference) < 2:
            raise ValueError(f"reference phase {phase * 90} has fewer than two edges")
        # a V edge more than half a period past the last R edge (or before the first) belongs to
        # an R edge the data does not hold, and would pair with one a whole period off
        half = float(np.median(np.diff(np.sort(reference)))) / 2
        edges = in_window(feedback, max(start, np.min(reference) - half), min(stop, np.max(reference) + half))
        if edges.size == 0:
            raise ValueError(f"feedback phase {phase * 90} has no edge in the window")
        means.append(np.mean(edges - nearest(reference, edges)))
    return float(np.mean(means))


# STEP RESPONSE

def detector_errors(ref_edges, fb_edges):
    """(time of R, detector, t(Vk) - t(Rk)) at every V edge against its nearest R edge, by time.

    A detector without V or R edges gives nothing."""
    times, detectors, errors = [np.array([])], [np.array([], dtype=int)], [np.array([])]
    for k in range(len(fb_edges)):
        feedback = np.asarray(fb_edges[k], dtype=float)
        if feedback.size == 0 or len(ref_edges[k]) == 0:
            continue
        reference = nearest(ref_edges[k], feedback)
        times.append(reference)
        detectors.append(np.full(feedback.size, k))
        errors.append(feedback - reference)
    times, detectors, errors = (np.concatenate(x) for x in (times, detectors, errors))
    order = np.argsort(times, kind="stable")
    return times[order], detectors[order], errors[order]


def group_mean(values, size):
    values = np.asarray(values, dtype=float)
    if size < 1 or values.size < size:
        raise ValueError("need at least one whole group")
    whole = values.size // size * size
    return values[:whole].reshape(-1, size).mean(axis=1)


def period_response(times, detectors, errors, start):
    """Phase error averaged over the four detectors of each 200 MHz period from the first R0 at or after start."""
    times = np.asarray(times, dtype=float)
    detectors = np.asarray(detectors)
    errors = np.asarray(errors, dtype=float)
    if not times.shape == detectors.shape == errors.shape:
        raise ValueError("times, detectors and errors must have equal length")
    first = np.nonzero((times >= start) & (detectors == 0))[0]
    if first.size == 0:
        raise ValueError("no R0 comparison after the start")
    detectors = detectors[first[0]:]
    whole = detectors.size // 4 * 4
    if whole == 0 or np.any(detectors[:whole] != np.tile([0, 1, 2, 3], whole // 4)):
        raise ValueError("comparisons are not in R0, R90, R180, R270 order")
    return group_mean(times[first[0]:], 4), group_mean(errors[first[0]:], 4)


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
    """Largest difference of two step responses, each about its own settled mean, as a share of the step."""
    if step == 0:
        raise ValueError("step must not be zero")
    first = about_settled_mean(times, first, start, stop)
    second = about_settled_mean(times, second, start, stop)
    return float(np.max(np.abs(first - second)) / abs(step))


def model_error_pct(*mismatches):
    """The larger of the comparisons, in percent."""
    if not mismatches:
        raise ValueError("no comparison given")
    values = [float(value) for value in mismatches]
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise ValueError("a comparison is negative or not finite")
    return 100.0 * max(values)
