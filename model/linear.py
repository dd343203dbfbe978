import math

import numpy as np
from scipy import optimize
from scipy import signal

from model import loop
from model.parameters import DIVIDE_RATIOS, MODES

CODE_NOMINAL = 30                          # pump code at the nominal gain and N = 10, for 14 MHz with the pulse gain
KVCO_NOMINAL = 8.4e9                       # Hz/V, the gain fit's mean gain of the N = 10 band at tt
SUPPLY_NOMINAL_V = 0.7
CODE_MIN, CODE_MAX = 8, 63
GAIN_FIT_SHARES = (0.35, 0.65)             # of the supply, as the logic's gain fit
SEARCH_HZ = (1e3, 1e11)


# BAND AND TRIM

def lock_voltage_v(params, band, target_hz):
    loop.require_band(params, band)
    knots, intercepts, slopes = loop.band_curve(params, band)
    if target_hz <= 0:
        raise ValueError("target frequency must be positive")

    # every segment above the stop knot rises, so exactly one segment holds the target
    for segment in range(1, knots.size + 1):
        voltage = (target_hz - intercepts[segment]) / slopes[segment]
        low = knots[segment - 1]
        high = knots[segment] if segment < knots.size else math.inf
        if low <= voltage <= high:
            return float(voltage)
    raise ValueError(f"band {band} cannot reach {target_hz:.4e} Hz")


def local_gain_hz_per_v(params, band, vctrl_v):
    loop.require_band(params, band)
    knots, _, slopes = loop.band_curve(params, band)
    return float(slopes[np.searchsorted(knots, vctrl_v)])


def gain_fit_hz_per_v(params, band):
    loop.require_band(params, band)
    low, high = (share * params.supply_v for share in GAIN_FIT_SHARES)
    rise = loop.band_frequency_hz(params, band, high) - loop.band_frequency_hz(params, band, low)
    return float(rise / (high - low))


def headroom_band(bottoms_hz, tops_hz, target_hz):
    """Band that holds the target with the most room to both ends, as a share of the target.

    bottoms_hz and tops_hz are each band's frequencies at the ends of the control range, both None
    for a band not measured. A band chosen nearest its middle can leave the target close to one end
    when the curve bends, and a later temperature change then pushes it out; the smaller of the two
    distances is what counts."""
    if len(bottoms_hz) != len(tops_hz) or not len(bottoms_hz):
        raise ValueError("need one bottom and one top for every band")
    if not target_hz > 0:
        raise ValueError("target frequency must be positive")
    best, room = None, -math.inf
    for band, (bottom, top) in enumerate(zip(bottoms_hz, tops_hz)):
        if bottom is None and top is None:
            continue
        if bottom is None or top is None or not (math.isfinite(bottom) and math.isfinite(top)) or top <= bottom:
            raise ValueError(f"band {band} does not rise over the control range")
        least = min(target_hz - bottom, top - target_hz) / target_hz
        if least >= 0 and least > room:
            best, room = band, least
    if best is None:
        raise ValueError(f"no band reaches {target_hz:.4e} Hz inside the control range")
    return best


def band_ends_hz(params):
    """Every band's frequency at both ends of the control range: (bottoms, tops), None for a band
    not measured."""
    low, high = (share * params.supply_v for share in GAIN_FIT_SHARES)
    ends = ([], [])
    for band, row in enumerate(params.band_frequencies_hz):
        for side, level in zip(ends, (low, high)):
            side.append(None if row is None else float(loop.band_frequency_hz(params, band, level)))
    return ends


def choose_band(params, target_hz):
    """Band that holds the target with the most room to both ends of the control range."""
    return headroom_band(*band_ends_hz(params), target_hz)


def trim_code(gain_hz_per_v, divide_ratio, supply_v):
    """Pump code from the gain fit, as the logic sets it: a constant over the fit's count difference.

    The logic counts both clk_fb edges over 128 reference cycles at 0.35 and 0.65 of the actual
    supply and sets code = 3387 / count difference. The count difference is 76.8 Kvco VDD / (N fref),
    so that rule is this one apart from the count's rounding. The count difference carries Kvco / N
    and nothing of the pump, so the pump's own unit current never enters the trim, and bias_gen
    must hold it (and Icp R) over the corners."""
    if not gain_hz_per_v > 0 or not divide_ratio > 0 or not supply_v > 0:
        raise ValueError("oscillator gain, divide ratio and supply must be positive")
    code = round(CODE_NOMINAL * (KVCO_NOMINAL * SUPPLY_NOMINAL_V) / (gain_hz_per_v * supply_v) * (divide_ratio / 10))
    return int(min(CODE_MAX, max(CODE_MIN, code)))


def trim_point(params, divide_ratio):
    """Band, lock voltage (V) and trimmed pump code at one N; the mode does not enter the trim."""
    target = divide_ratio * params.reference_frequency_hz
    band = choose_band(params, target)
    gain = gain_fit_hz_per_v(params, band)
    return band, lock_voltage_v(params, band, target), trim_code(gain, divide_ratio, params.supply_v)


# DETECTOR

def comparison_period_s(reference_hz, mode_code):
    enables = MODES[mode_code][0]
    if enables == (1, 1, 1, 1):
        return 0.5 / reference_hz
    if enables == (1, 0, 1, 0):
        return 1.0 / reference_hz
    raise ValueError(f"mode {mode_code} compares nothing")


def pump1_current_a(params, code, mode_code):
    current = 0.5 * (params.pump1_up_current_a[code] + params.pump1_dn_current_a[code])
    return current * (params.pump1_x2_ratio if MODES[mode_code][2] else 1.0)


def pulse_current_a(params, code, mode_code):
    """Pump 1's effective current per comparison in pulses (A): charge per second of phase error."""
    ratio = loop.pulse_ratio(params, code, mode_code)
    return pump1_current_a(params, code, mode_code) * ratio


def detector_gain_a_per_rad(params, code, mode_code):
    """Mean pump current per radian of reference phase: 2 Ipulse / (2 pi) in both modes."""
    comparisons = 1.0 / (comparison_period_s(params.reference_frequency_hz, mode_code) * params.reference_frequency_hz)
    return comparisons * pulse_current_a(params, code, mode_code) / (2 * math.pi)


# OPEN LOOP

def filter_impedance_ohm(frequency_hz, r_ohm, cz_f, cp_f):
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    return (1 + s * r_ohm * cz_f) / (s * (cz_f + cp_f) * (1 + s * r_ohm * cz_f * cp_f / (cz_f + cp_f)))


def open_loop_gain(frequency_hz, detector_gain, gain_hz_per_v, divide_ratio, r_ohm, cz_f, cp_f, delay_s=0.0):
    """Kd Z(s) 2 pi Kvco / (s N) exp(-s delay), delay being half a comparison period plus any feedback delay."""
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    oscillator = 2 * math.pi * gain_hz_per_v / s
    return detector_gain * filter_impedance_ohm(frequency_hz, r_ohm, cz_f, cp_f) * oscillator / divide_ratio * np.exp(-s * delay_s)


def open_loop_phase_deg(frequency_hz, r_ohm, cz_f, cp_f, delay_s=0.0):
    # unwrapped, so a margin beyond 180 degrees of total lag still reads right
    omega = 2 * math.pi * np.asarray(frequency_hz, dtype=float)
    lag = (-math.pi + np.arctan(omega * r_ohm * cz_f) - np.arctan(omega * r_ohm * cz_f * cp_f / (cz_f + cp_f))
           - omega * delay_s)
    return np.degrees(lag)


def crossover_hz(detector_gain, gain_hz_per_v, divide_ratio, r_ohm, cz_f, cp_f):
    def excess(log_frequency):
        value = open_loop_gain(10 ** log_frequency, detector_gain, gain_hz_per_v, divide_ratio, r_ohm, cz_f, cp_f)
        return math.log10(abs(value))

    low, high = (math.log10(bound) for bound in SEARCH_HZ)
    if excess(low) < 0 or excess(high) > 0:
        raise ValueError("no crossover between 1 kHz and 100 GHz")
    return 10 ** optimize.brentq(excess, low, high, xtol=1e-12)


def phase_margin_deg(frequency_hz, r_ohm, cz_f, cp_f, delay_s=0.0):
    return float(180.0 + open_loop_phase_deg(frequency_hz, r_ohm, cz_f, cp_f, delay_s))


def error_step_response(times_s, detector_gain, gain_hz_per_v, divide_ratio, r_ohm, cz_f, cp_f):
    """Phase error after a unit reference phase step, 1 / (1 + L(s)) of the continuous loop without delay."""
    times = np.asarray(times_s, dtype=float)
    if times.ndim != 1 or times.size == 0 or np.any(times < 0):
        raise ValueError("times must be a 1-D array from 0 on")
    total_f = cz_f + cp_f
    tau_z = r_ohm * cz_f
    tau_p = r_ohm * cz_f * cp_f / total_f
    forward = detector_gain * 2 * math.pi * gain_hz_per_v / divide_ratio * np.array([tau_z, 1.0])
    denominator = np.array([total_f * tau_p, total_f, 0.0, 0.0])
    error = signal.lti(denominator, np.polyadd(denominator, forward))
    grid = np.linspace(0.0, max(times.max(), 1e-12), 20001)
    _, response = signal.step(error, T=grid)
    return np.interp(times, grid, response)


def loop_figures(params, divide_ratio=None, mode_code=None, feedback_delay_s=0.0, trim=None):
    """Band, trimmed code, crossover and phase margin of the sampled loop at one N and mode.

    trim is the (band, pump code) that the logic set, where it ran; without it the model's own
    band choice and trim rule stand in."""
    ratio = params.divide_ratio if divide_ratio is None else divide_ratio
    mode = params.mode_code if mode_code is None else mode_code
    if trim is None:
        band, vctrl, code = trim_point(params, ratio)
    else:
        band, code = trim
        vctrl = lock_voltage_v(params, band, ratio * params.reference_frequency_hz)
    row = {"divide_ratio": ratio, "mode_code": mode, "band": band, "vctrl_v": vctrl, "pump_code": code}
    row.update(figures_at(params, band, code, vctrl, ratio, mode, feedback_delay_s))
    return row


def figures_at(params, band, code, vctrl_v, divide_ratio, mode_code, feedback_delay_s=0.0):
    """Local gain, crossover and phase margin with the lock point at vctrl_v in band."""
    gain = local_gain_hz_per_v(params, band, vctrl_v)
    detector = detector_gain_a_per_rad(params, code, mode_code)
    delay = 0.5 * comparison_period_s(params.reference_frequency_hz, mode_code) + feedback_delay_s
    bandwidth = crossover_hz(detector, gain, divide_ratio, params.filter_r_ohm, params.filter_cz_f, params.filter_cp_f)
    margin = phase_margin_deg(bandwidth, params.filter_r_ohm, params.filter_cz_f, params.filter_cp_f, delay)
    return {"kvco_hz_per_v": gain, "bw_hz": bandwidth, "pm_deg": margin}


# WINDOW EDGES

def band_step_hz(params, band):
    """Frequency steps (Hz) from band to its slower and its faster neighbour at the search level.

    The band search counts at the middle of the control range. Band 0 has no faster neighbour and
    the slowest band no slower one, so there the one step that exists stands for both."""
    count = len(params.band_frequencies_hz)
    if count < 2:
        raise ValueError("a window edge needs two bands or more")
    if not 0 <= band < count:
        raise ValueError(f"band {band} is not in the table")
    for other in (band - 1, band, band + 1):
        if 0 <= other < count:
            loop.require_band(params, other)
    level = 0.5 * sum(GAIN_FIT_SHARES) * params.supply_v
    def middle(other):
        return float(loop.band_frequency_hz(params, other, level))

    slower = middle(band) - middle(band + 1) if band + 1 < count else None
    faster = middle(band - 1) - middle(band) if band > 0 else None
    slower = faster if slower is None else slower
    faster = slower if faster is None else faster
    if not (slower > 0 and faster > 0):
        raise ValueError(f"band {band} is not between a faster and a slower band")
    return slower, faster


def window_edges(params, band, target_hz):
    """Both edges of the window that the band search can leave: the target moved by half the band
    step towards each neighbour, each with its lock voltage in band, clipped to the control range.

    Returns [(side, frequency in Hz, vctrl in V, clipped)], side "low" then "high"."""
    low, high = (share * params.supply_v for share in GAIN_FIT_SHARES)
    slower, faster = band_step_hz(params, band)
    edges = []
    for side, frequency in (("low", target_hz - 0.5 * slower), ("high", target_hz + 0.5 * faster)):
        voltage = lock_voltage_v(params, band, frequency)
        clipped = min(high, max(low, voltage))
        edges.append((side, frequency, clipped, clipped != voltage))
    return edges


def edge_figures(params, divide_ratio=None, mode_code=None, trim=None):
    """The natural point of loop_figures and both window edges, the trimmed code held at each."""
    natural = loop_figures(params, divide_ratio, mode_code, trim=trim)
    natural.update({"side": "natural", "frequency_hz": natural["divide_ratio"] * params.reference_frequency_hz,
                    "clipped": False})
    rows = [natural]
    for side, frequency, voltage, clipped in window_edges(params, natural["band"], natural["frequency_hz"]):
        row = {key: natural[key] for key in ("divide_ratio", "mode_code", "band", "pump_code")}
        row.update({"side": side, "frequency_hz": frequency, "vctrl_v": voltage, "clipped": clipped})
        row.update(figures_at(params, natural["band"], natural["pump_code"], voltage,
                              natural["divide_ratio"], natural["mode_code"]))
        rows.append(row)
    return rows


def sweep(params, ratios=DIVIDE_RATIOS, modes=(2, 1)):
    return [loop_figures(params, ratio, mode) for mode in modes for ratio in ratios]


def worst(rows):
    """Lowest and highest bandwidth and lowest phase margin over a sweep, with the row of each."""
    if not rows:
        raise ValueError("no rows to judge")
    low = min(rows, key=lambda row: row["bw_hz"])
    high = max(rows, key=lambda row: row["bw_hz"])
    margin = min(rows, key=lambda row: row["pm_deg"])
    return {"bw_min_hz": low["bw_hz"], "bw_max_hz": high["bw_hz"], "pm_min_deg": margin["pm_deg"],
            "bw_min_row": low, "bw_max_row": high, "pm_min_row": margin}
