"""What the logic must do in each case, from the loop model's parameters."""

import numpy as np

from model import linear
from model import loop

REFERENCE_PERIOD_S = 2.5e-9
SEARCH_LEVELS = linear.GAIN_FIT_SHARES
FIT_CYCLES = 128               # the logic's gain fit window, both clk_fb edges counted
COUNT_SLACK = 2                # counts either way: each window end can take an edge early or late
CODE_SLACK = 1                 # the count's rounding moves the trimmed code by one at most
EDGE_SHARES = (0.37, 0.63)     # lock points of the band-edge cases, share of the supply
GAP_POSITIONS = (0.05, 0.5)    # target above the slower band's centre, share of the step between centres


def target_hz(params, ratio):
    return ratio * params.reference_frequency_hz


def fit_counts(params, band, ratio):
    """Both-edge clk_fb counts over the gain fit window at 0.35 and 0.65 VDD."""
    window = FIT_CYCLES * REFERENCE_PERIOD_S
    return [2 * window * float(loop.band_frequency_hz(params, band, share * params.supply_v)) / ratio
            for share in SEARCH_LEVELS]


def rooms(params, ratio):
    """Each band's room to both ends of the control range, in counts of the gain fit window."""
    target = 2 * FIT_CYCLES
    return [min(target - low, high - target)
            for low, high in (fit_counts(params, band, ratio) for band in range(len(params.band_frequencies_hz)))]


def acceptable_bands(params, ratio):
    """The band of the model's headroom rule, and any other whose room is within the count slack of it."""
    best = linear.choose_band(params, target_hz(params, ratio))
    room = rooms(params, ratio)
    return sorted({best} | {band for band, value in enumerate(room) if value >= room[best] - 2 * COUNT_SLACK})


def count_difference(params, band, ratio):
    low, high = fit_counts(params, band, ratio)
    return high - low


def trimmed_code(params, band, ratio):
    return linear.trim_code(linear.gain_fit_hz_per_v(params, band), ratio, params.supply_v)


def natural_code(params, ratio):
    """The trimmed code of the band that the headroom rule takes."""
    return linear.trim_point(params, ratio)[2]


def scaled(params, factor):
    """The same ring with every band's frequency times factor."""
    return params.replace(band_frequencies_hz=[[factor * value for value in row] for row in params.band_frequencies_hz])


def gap_case(params, ratio):
    """Parameters scaled so that the target lies low in the gap between two band centres (DR1).

    A binary search stops on the faster band of the pair. The target is put where the slower band's
    room most exceeds the faster band's, between GAP_POSITIONS of the step above the slower centre,
    so that only the neighbour count and the headroom rule take the slower band. Returns the scaled
    parameters, the pair (faster, slower) and the slower band's lead in counts."""
    target = target_hz(params, ratio)
    middle_v = 0.5 * sum(SEARCH_LEVELS) * params.supply_v
    centres = [float(loop.band_frequency_hz(params, band, middle_v)) for band in range(len(params.band_frequencies_hz))]
    for faster in range(len(centres) - 1):
        slower = faster + 1
        if not centres[faster] >= target > centres[slower]:
            continue
        best = None
        for position in np.linspace(*GAP_POSITIONS, 19):
            factor = target / (centres[slower] + position * (centres[faster] - centres[slower]))
            room = rooms(scaled(params, factor), ratio)
            lead = room[slower] - room[faster]
            if best is None or lead > best[1]:
                best = (factor, lead)
        return scaled(params, best[0]), (faster, slower), best[1]
    raise ValueError(f"no two band centres straddle {target:.4e} Hz")


def edge_bands(params, ratio):
    """Bands whose lock voltage for the target lies nearest EDGE_SHARES of the supply, inside the range.

    Returns [(band, lock voltage)] for the low edge, then the high edge."""
    target = target_hz(params, ratio)
    low, high = (share * params.supply_v for share in SEARCH_LEVELS)
    inside = []
    for band in range(len(params.band_frequencies_hz)):
        try:
            voltage = linear.lock_voltage_v(params, band, target)
        except ValueError:
            continue
        if low < voltage < high:
            inside.append((band, voltage))
    if not inside:
        raise ValueError(f"no band holds {target:.4e} Hz inside the control range")
    return [min(inside, key=lambda item: abs(item[1] - share * params.supply_v)) for share in EDGE_SHARES]


def no_band_factor(params, ratio, side):
    """A scale on every band that leaves the target out of every band's range: 'slow' or 'fast'."""
    bottoms, tops = linear.band_ends_hz(params)
    target = target_hz(params, ratio)
    if side == "slow":
        return 0.9 * target / max(tops)
    if side == "fast":
        return 1.1 * target / min(bottoms)
    raise ValueError(f"side must be slow or fast, not {side!r}")
