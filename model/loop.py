import dataclasses
import math

import numba
import numpy as np

from model import figures
from model import parameters
from model.parameters import MODES

OVERLAP_MIN_S = 600e-12     # pump 1 UP and DN high together this long raise overlap
REFERENCE_START_S = 1.25e-9
TOLERANCE_S = 1e-18
TOLERANCE_CYCLES = 1e-12

EDGE_V = 4                  # edge codes 4..7 are V0..V270 rising
EDGE_FB_RISE = 8
EDGE_FB_FALL = 9

MODE_TABLE = np.array([[*MODES[code][0], MODES[code][1], MODES[code][2]] for code in range(4)], dtype=np.int64)


# FILTER

@numba.njit(cache=False)
def filter_time_constant_s(r_ohm, cz_f, cp_f):
    return r_ohm * cz_f * cp_f / (cz_f + cp_f)


@numba.njit(cache=False)
def filter_update(vctrl_v, vcz_v, current_a, s, r_ohm, cz_f, cp_f):
    # the charge Cp vctrl + Cz vcz grows as I s, while vctrl - vcz relaxes with tau
    total_f = cz_f + cp_f
    tau = filter_time_constant_s(r_ohm, cz_f, cp_f)
    charge = cp_f * vctrl_v + cz_f * vcz_v + current_a * s
    settled = current_a * r_ohm * cz_f / total_f
    difference = settled + (vctrl_v - vcz_v - settled) * math.exp(-s / tau)
    return (charge + cz_f * difference) / total_f, (charge - cp_f * difference) / total_f


@numba.njit(cache=False)
def control_voltage_coefficients(vctrl_v, vcz_v, current_a, r_ohm, cz_f, cp_f):
    # vctrl(s) = a + b s + c exp(-s / tau) until the next event
    total_f = cz_f + cp_f
    settled = current_a * r_ohm * cz_f / total_f
    charge = cp_f * vctrl_v + cz_f * vcz_v
    a = (charge + cz_f * settled) / total_f
    b = current_a / total_f
    c = cz_f * (vctrl_v - vcz_v - settled) / total_f
    return a, b, c, filter_time_constant_s(r_ohm, cz_f, cp_f)


@numba.njit(cache=False)
def control_voltage(a, b, c, tau, s):
    return a + b * s + c * math.exp(-s / tau)


@numba.njit(cache=False)
def control_voltage_integral(a, b, c, tau, s):
    return a * s + 0.5 * b * s * s - c * tau * math.expm1(-s / tau)


@numba.njit(cache=False)
def control_voltage_extremum(b, c, tau):
    # vctrl'(s) = b - c / tau exp(-s / tau) has at most one zero
    if b == 0.0 or c == 0.0:
        return -1.0
    ratio = c / (b * tau)
    if not ratio > 1.0:
        return -1.0
    return tau * math.log(ratio)


@numba.njit(cache=False)
def time_of_voltage(level, s_low, s_high, a, b, c, tau):
    # vctrl is monotone on [s_low, s_high] and crosses level once
    rising = control_voltage(a, b, c, tau, s_high) > control_voltage(a, b, c, tau, s_low)
    s = 0.5 * (s_low + s_high)
    for _ in range(200):
        error = control_voltage(a, b, c, tau, s) - level
        if (error < 0.0) == rising:
            s_low = s
        else:
            s_high = s
        slope = b - c / tau * math.exp(-s / tau)
        trial = s - error / slope if slope != 0.0 else s_low
        s_next = trial if s_low < trial < s_high else 0.5 * (s_low + s_high)
        if abs(s_next - s) < TOLERANCE_S or s_high - s_low < TOLERANCE_S:
            return s_next
        s = s_next
    return s


# OSCILLATOR

@numba.njit(cache=False)
def band_segment(vctrl_v, knots_v):
    return np.searchsorted(knots_v, vctrl_v)


@numba.njit(cache=False)
def oscillator_frequency_hz(vctrl_v, knots_v, intercepts_hz, slopes_hz_per_v):
    segment = band_segment(vctrl_v, knots_v)
    return intercepts_hz[segment] + slopes_hz_per_v[segment] * vctrl_v


@numba.njit(cache=False)
def phase_accumulator(span_s, target_cycles, a, b, c, tau, knots_v, intercepts_hz, slopes_hz_per_v):
    """Cycles gained over [0, span_s], or the time at which target_cycles is reached.

    Returns (time or -1, cycles gained up to that time)."""
    if target_cycles <= 0.0:
        return 0.0, 0.0

    # monotone pieces of vctrl(s), cut again at every knot it crosses
    bounds = np.empty(2 * knots_v.size + 3)
    count = 0
    bounds[count] = 0.0
    count += 1
    turn = control_voltage_extremum(b, c, tau)
    monotone_ends = np.array([turn, span_s]) if 0.0 < turn < span_s else np.array([span_s, span_s])
    start = 0.0
    for end in monotone_ends:
        if end <= start:
            continue
        v_start = control_voltage(a, b, c, tau, start)
        v_end = control_voltage(a, b, c, tau, end)
        low, high = min(v_start, v_end), max(v_start, v_end)
        crossings = np.empty(knots_v.size)
        found = 0
        for knot in knots_v:
            if low < knot < high:
                crossings[found] = time_of_voltage(knot, start, end, a, b, c, tau)
                found += 1
        for s in np.sort(crossings[:found]):
            bounds[count] = s
            count += 1
        bounds[count] = end
        count += 1
        start = end

    gained = 0.0
    for index in range(count - 1):
        s_low, s_high = bounds[index], bounds[index + 1]
        if s_high <= s_low:
            continue
        middle = control_voltage(a, b, c, tau, 0.5 * (s_low + s_high))
        segment = band_segment(middle, knots_v)
        intercept, slope = intercepts_hz[segment], slopes_hz_per_v[segment]
        base = control_voltage_integral(a, b, c, tau, s_low)
        piece = intercept * (s_high - s_low) + slope * (control_voltage_integral(a, b, c, tau, s_high) - base)
        if gained + piece < target_cycles:
            gained += piece
            continue

        # target inside this piece: Newton on the exact integral, kept inside its bracket
        low, high = s_low, s_high
        s = s_low
        for _ in range(200):
            cycles = gained + intercept * (s - s_low) + slope * (control_voltage_integral(a, b, c, tau, s) - base)
            error = cycles - target_cycles
            if abs(error) < TOLERANCE_CYCLES:
                break
            if error < 0.0:
                low = s
            else:
                high = s
            frequency = intercept + slope * control_voltage(a, b, c, tau, s)
            trial = s - error / frequency if frequency > 0.0 else -1.0
            s = trial if low < trial < high else 0.5 * (low + high)
            if high - low < TOLERANCE_S:
                break
        return s, target_cycles
    return -1.0, gained


# DETECTOR

@numba.njit(cache=False)
def pfd_reference_edge(k, time_s, up, dn, enabled, reset_at, reset_delay_s):
    if enabled[k] and reset_at[k] == math.inf:
        up[k] = 1
        if dn[k]:
            reset_at[k] = time_s + reset_delay_s


@numba.njit(cache=False)
def pfd_feedback_edge(k, time_s, up, dn, enabled, reset_at, reset_delay_s):
    if enabled[k] and reset_at[k] == math.inf:
        dn[k] = 1
        if up[k]:
            reset_at[k] = time_s + reset_delay_s


@numba.njit(cache=False)
def pfd_reset(k, up, dn, reset_at):
    up[k] = 0
    dn[k] = 0
    reset_at[k] = math.inf


@numba.njit(cache=False)
def pfd_enable_retime(k, requested, up, dn, enabled, reset_at):
    # taken on the falling edge of the PFD's own R phase, and a disabled PFD is held clear
    enabled[k] = requested
    if not requested:
        pfd_reset(k, up, dn, reset_at)


# DIVIDERS

@numba.njit(cache=False)
def divided_clock_edge(index):
    # the counter divides by N/2 and the toggle halves it again, so clk_fb edges alternate
    return index % 2 == 0, index % 4


@numba.njit(cache=False)
def quadrature_phases(index):
    # on input edge m, phase m mod 4 rises and its complement, phase m + 2 mod 4, falls
    return index % 4, (index + 2) % 4


# PUMPS

@numba.njit(cache=False)
def pump1_switches(up, dn):
    return (up[0] | up[1] | up[2] | up[3]), (dn[0] | dn[1] | dn[2] | dn[3])


@numba.njit(cache=False)
def pump2_switches(up, dn, pump2_enable):
    up2 = (up[0] & up[1]) | (up[1] & up[2]) | (up[2] & up[3]) | (up[3] & up[0])
    dn2 = (dn[0] & dn[1]) | (dn[1] & dn[2]) | (dn[2] & dn[3]) | (dn[3] & dn[0])
    return up2 & pump2_enable, dn2 & pump2_enable


@numba.njit(cache=False)
def pump_charge_current_a(up, dn, pump2_enable, pump_x2, currents_a, x2_ratio, leakage_a):
    up1, dn1 = pump1_switches(up, dn)
    up2, dn2 = pump2_switches(up, dn, pump2_enable)
    gain1 = x2_ratio if pump_x2 else 1.0
    current = leakage_a
    current += gain1 * (up1 * currents_a[0] - dn1 * currents_a[1])
    current += up2 * currents_a[2] - dn2 * currents_a[3]
    return current


# FILTER UNDER PRESET

@numba.njit(cache=False)
def preset_update(vctrl_v, vcz_v, level_v, s, time_constant_s):
    # the preset gates overpower the pumps, so both nodes decay to the level alone
    decay = math.exp(-s / time_constant_s)
    return level_v + (vctrl_v - level_v) * decay, level_v + (vcz_v - level_v) * decay


# EVENT LOOP

# real state: time, vctrl, vcz, ring phase (cycles), next divided clock edge (cycles), overlap start, release
STATE_TIME, STATE_VCTRL, STATE_VCZ, STATE_PHASE, STATE_TARGET, STATE_OVERLAP, STATE_RELEASE = range(7)
# integer state: divided clock edge index, divider held, overlap raised, R edges taken
COUNT_EDGE, COUNT_HELD, COUNT_RAISED, COUNT_R = range(4)


def initial_state(vctrl_v, vcz_v, phase_cycles, first_edge, half_ratio, held):
    """Fresh state arrays: (real, integer, up, dn, enabled, reset_at, pending_time, pending_phase)."""
    target = math.inf if held else first_edge * half_ratio
    real = np.array([0.0, vctrl_v, vcz_v, phase_cycles, target, math.inf, math.inf])
    integer = np.array([first_edge, int(held), 0, 0], dtype=np.int64)
    return (real, integer, np.zeros(4, dtype=np.int64), np.zeros(4, dtype=np.int64), np.zeros(4, dtype=np.int64),
            np.full(4, math.inf), np.full(16, math.inf), np.zeros(16, dtype=np.int64))


@numba.njit(cache=False)
def event_loop(stop_s, r_times_s, r_phases, feedback_delays_s, half_ratio,
               knots_v, intercepts_hz, slopes_hz_per_v, r_ohm, cz_f, cp_f,
               currents_a, x2_ratio, leakage_a, reset_delay_s, overlap_min_s,
               setting_times_s, settings, preset_level_v, preset_time_constant_s,
               real, integer, up, dn, enabled, reset_at, pending_time, pending_phase, capacity):
    """Advance the loop from real[STATE_TIME] to stop_s, updating the state arrays in place.

    settings rows are (pfd_en 0..270, pump2_en, pump_x2) from setting_times_s on; a negative
    preset_level_v leaves the filter to the pumps."""
    event_time = np.empty(capacity)
    event_vctrl = np.empty(capacity)
    event_vcz = np.empty(capacity)
    edge_time = np.empty(capacity)
    edge_code = np.empty(capacity, dtype=np.int64)
    overlap_time = np.empty(capacity)
    events = edges = overlaps = 0

    t = real[STATE_TIME]
    vctrl_v, vcz_v = real[STATE_VCTRL], real[STATE_VCZ]
    phase_cycles, fb_target = real[STATE_PHASE], real[STATE_TARGET]
    overlap_start, release_at = real[STATE_OVERLAP], real[STATE_RELEASE]
    fb_index, held, raised, next_r = integer[COUNT_EDGE], integer[COUNT_HELD], integer[COUNT_RAISED], integer[COUNT_R]
    preset = preset_level_v >= 0.0

    setting = 0
    next_setting = 1
    current = pump_charge_current_a(up, dn, settings[setting, 4], settings[setting, 5], currents_a, x2_ratio, leakage_a)

    while True:
        # next known event
        t_r = r_times_s[next_r] if next_r < r_times_s.size else math.inf
        slot = np.argmin(pending_time)
        t_v = pending_time[slot]
        pfd = np.argmin(reset_at)
        t_reset = reset_at[pfd]
        t_setting = setting_times_s[next_setting] if next_setting < setting_times_s.size else math.inf
        t_known = min(t_r, t_v, t_reset, t_setting, release_at, stop_s)

        # divided clock edge before it?
        if preset:
            a, b, c, tau = preset_level_v, 0.0, vctrl_v - preset_level_v, preset_time_constant_s
        else:
            a, b, c, tau = control_voltage_coefficients(vctrl_v, vcz_v, current, r_ohm, cz_f, cp_f)
        span = t_known - t
        hit, gained = phase_accumulator(span, fb_target - phase_cycles, a, b, c, tau,
                                        knots_v, intercepts_hz, slopes_hz_per_v)
        feedback = 0.0 <= hit < span
        s = hit if feedback else span
        if preset:
            vctrl_v, vcz_v = preset_update(vctrl_v, vcz_v, preset_level_v, s, preset_time_constant_s)
        else:
            vctrl_v, vcz_v = filter_update(vctrl_v, vcz_v, current, s, r_ohm, cz_f, cp_f)
        phase_cycles = fb_target if feedback else phase_cycles + gained
        t = t + s if feedback else t_known
        done = False

        # the first edge after a release comes at once, then each half ratio of ring cycles
        if not feedback and t_known == release_at:
            held = 0
            release_at = math.inf
            fb_index = 0
            fb_target = phase_cycles
            feedback = True

        if feedback:
            rising, k = divided_clock_edge(fb_index)
            if edges < capacity:
                edge_time[edges] = t
                edge_code[edges] = EDGE_FB_RISE if rising else EDGE_FB_FALL
                edges += 1
            free = np.argmax(pending_time)
            pending_time[free] = t + feedback_delays_s[k]
            pending_phase[free] = k
            fb_index += 1
            fb_target += half_ratio
        elif t_known == stop_s:
            done = True
        elif t_known == t_setting:
            setting = next_setting
            next_setting += 1
        elif t_known == t_reset:
            pfd_reset(pfd, up, dn, reset_at)
        elif t_known == t_r:
            # R(k + 180) falls as R(k) rises, which retimes that PFD's enable
            k, other = quadrature_phases(r_phases[next_r])
            pfd_enable_retime(other, settings[setting, other], up, dn, enabled, reset_at)
            pfd_reference_edge(k, t, up, dn, enabled, reset_at, reset_delay_s)
            next_r += 1
        else:
            k = pending_phase[slot]
            pending_time[slot] = math.inf
            pfd_feedback_edge(k, t, up, dn, enabled, reset_at, reset_delay_s)
            if edges < capacity:
                edge_time[edges] = t
                edge_code[edges] = EDGE_V + k
                edges += 1

        current = pump_charge_current_a(up, dn, settings[setting, 4], settings[setting, 5],
                                        currents_a, x2_ratio, leakage_a)

        # overlap flag, raised once an overlap has lasted overlap_min_s
        up1, dn1 = pump1_switches(up, dn)
        if up1 and dn1 and overlap_start == math.inf:
            overlap_start = t
            raised = 0
        lasted = overlap_start != math.inf and not raised and t - overlap_start > overlap_min_s
        if lasted and overlaps < capacity:
            overlap_time[overlaps] = overlap_start + overlap_min_s
            overlaps += 1
        if lasted:
            raised = 1
        if not (up1 and dn1):
            overlap_start = math.inf
            raised = 0

        if events < capacity:
            event_time[events] = t
            event_vctrl[events] = vctrl_v
            event_vcz[events] = vcz_v
            events += 1
        if done:
            break

    real[STATE_TIME] = t
    real[STATE_VCTRL], real[STATE_VCZ] = vctrl_v, vcz_v
    real[STATE_PHASE], real[STATE_TARGET] = phase_cycles, fb_target
    real[STATE_OVERLAP], real[STATE_RELEASE] = overlap_start, release_at
    integer[COUNT_EDGE], integer[COUNT_HELD], integer[COUNT_RAISED], integer[COUNT_R] = fb_index, held, raised, next_r
    overflow = events >= capacity or edges >= capacity or overlaps >= capacity
    return (event_time[:events], event_vctrl[:events], event_vcz[:events],
            edge_time[:edges], edge_code[:edges], overlap_time[:overlaps], overflow)


# BAND TABLE

def band_curve(params, band):
    """Knots, intercepts and slopes of one band, extended linearly past its ends and clipped at 0 Hz."""
    if not 0 <= band < len(params.band_frequencies_hz):
        raise ValueError(f"band {band} is not in the table (0..{len(params.band_frequencies_hz) - 1})")
    points = np.array(params.band_control_points_v)
    row = params.band_frequencies_hz[band]
    # a band not measured reads NaN everywhere, so that a count or a room of it never passes a test
    frequencies = np.full(points.size, np.nan) if row is None else np.array(row)
    slopes = np.diff(frequencies) / np.diff(points)
    intercepts = frequencies[:-1] - slopes * points[:-1]

    # below the table the ring slows along the first segment until it stops
    stop_v = points[0] - frequencies[0] / slopes[0]
    knots = np.concatenate([[stop_v], points])
    intercepts = np.concatenate([[0.0, intercepts[0]], intercepts, [intercepts[-1]]])
    slopes = np.concatenate([[0.0, slopes[0]], slopes, [slopes[-1]]])
    return knots, intercepts, slopes


def require_band(params, band):
    if not 0 <= band < len(params.band_frequencies_hz):
        raise ValueError(f"band {band} is not in the table (0..{len(params.band_frequencies_hz) - 1})")
    if params.band_frequencies_hz[band] is None:
        raise ValueError(f"band {band} was not measured")


def top_frequency_hz(params):
    return max(max(row) for row in params.band_frequencies_hz if row is not None)


def band_frequency_hz(params, band, vctrl_v):
    knots, intercepts, slopes = band_curve(params, band)
    segment = np.searchsorted(knots, vctrl_v)
    return intercepts[segment] + slopes[segment] * vctrl_v


# CLOCK EDGES

def quadrature_offsets_s(spacings_s):
    """Delay of each phase against equal spacing, with a zero mean."""
    spacings = np.asarray(spacings_s, dtype=float)
    deviation = spacings - spacings.mean()
    offsets = np.concatenate([[0.0], np.cumsum(deviation[:-1])])
    return offsets - offsets.mean()


def reference_edges_s(reference_hz, stop_s, step_time_s=None, step_s=0.0, start_s=REFERENCE_START_S):
    """Both edges of a 50% duty reference, where edges due at or after step_time_s come step_s late."""
    half = 0.5 / reference_hz
    count = int(math.ceil((stop_s - start_s) / half)) + 2
    nominal = start_s + half * np.arange(count)
    delayed = nominal.copy()
    if step_time_s is not None:
        delayed[nominal >= step_time_s] += step_s
    if np.any(np.diff(delayed) <= 0):
        raise ValueError("the reference step reorders the reference edges")
    return delayed


# PULSE GAIN

PULSE_CODE_REACH = 4        # codes from a measured code that take its ratio


def pulse_ratio(params, code, mode_code):
    """Pump 1's pulse charge over its DC current at a code, in the mode's x2 state.

    A code between two measured codes of the same x2 state takes the ratio interpolated linearly
    between them. A code beyond the measured codes takes the ratio of the nearest one if it lies
    within PULSE_CODE_REACH of it: the ratio moves by about 0.3% a code (0.91 at code 15 and 0.96 at
    code 33, tt, 0.5 VDD). A code further out, an x2 state with no row, or a mode that compares
    nothing raises ValueError."""
    if mode_code not in MODES:
        raise ValueError(f"mode {mode_code} is not 0..3")
    enables, _, x2 = MODES[mode_code]
    if not any(enables):
        raise ValueError(f"mode {mode_code} compares nothing")
    rows = [(row[0], row[3]) for row in params.pump1_pulse_gain if row[1] == x2]
    if not rows:
        raise ValueError(f"no pulse gain measured with x2 {'on' if x2 else 'off'}")
    codes = [row[0] for row in rows]
    if not codes[0] - PULSE_CODE_REACH <= code <= codes[-1] + PULSE_CODE_REACH:
        raise ValueError(f"pump code {code} lies more than {PULSE_CODE_REACH} codes outside the pulse gain's "
                         f"codes {codes[0]}..{codes[-1]} with x2 {'on' if x2 else 'off'}")
    return float(np.interp(code, codes, [row[1] for row in rows]))


def pulse_ratios(params, pump_code, mode_codes):
    """Pump 1's pulse ratio with x2 off and on, for the modes that compare in a run (1 where unused).

    Pump 2 acts only beyond 1.25 ns of error, where its pulses are long, so it keeps its DC current."""
    ratios = [1.0, 1.0]
    for code in sorted(set(int(code) for code in mode_codes)):
        enables, _, x2 = MODES[code]
        if any(enables):
            ratios[x2] = pulse_ratio(params, pump_code, code)
    return ratios


# RUN

@dataclasses.dataclass
class Run:
    time_s: np.ndarray            # at every event
    vctrl_v: np.ndarray
    vcz_v: np.ndarray
    r_edges_s: list               # rising edges of R0, R90, R180, R270, one period past the stop
    v_edges_s: list               # rising edges of V0, V90, V180, V270
    fb_rising_s: np.ndarray
    fb_falling_s: np.ndarray
    reference_rising_s: np.ndarray  # input to the reference quad divider, one period past the stop
    overlap_s: np.ndarray         # times at which overlap rises
    band: int
    pump_code: int
    mode_code: int
    divide_ratio: int
    step_time_s: float
    step_s: float

    def detector_errors(self):
        """t(Vk) - t(Rk) at every V edge against its nearest R edge: (time of R, detector, error), by time."""
        return figures.detector_errors(self.r_edges_s, self.v_edges_s)

    def step_response(self, start_s):
        """Phase error averaged over the four detectors of each 200 MHz period from start_s: (times, errors)."""
        return figures.period_response(*self.detector_errors(), start_s)


def simulate(params, band, pump_code, stop_s, vctrl_v, vcz_v=None, phase_error_s=0.0,
             step_time_s=None, step_s=0.0, mode_code=None, divide_ratio=None, mode_changes=()):
    """Closed loop from a preset state, edge by edge.

    vctrl_v and vcz_v are the preset filter voltages, phase_error_s the delay of the first divided
    clock edge against the first reference edge, mode_changes a list of (time_s, mode_code)."""
    if not 0 <= pump_code < parameters.CODES:
        raise ValueError(f"pump code {pump_code} is not 0..63")
    mode = params.mode_code if mode_code is None else mode_code
    ratio = params.divide_ratio if divide_ratio is None else divide_ratio
    if mode not in MODES or ratio not in parameters.DIVIDE_RATIOS:
        raise ValueError(f"mode {mode} or divide ratio {ratio} not supported")
    if not stop_s > 0:
        raise ValueError("stop time must be positive")
    vcz_v = vctrl_v if vcz_v is None else vcz_v

    # a delay common to both dividers keeps every phase at or after its input edge
    r_offsets = quadrature_offsets_s(params.reference_quad_spacings_s)
    v_offsets = quadrature_offsets_s(params.feedback_quad_spacings_s)
    common = max(0.0, -min(r_offsets.min(), v_offsets.min()))
    r_delays, v_delays = r_offsets + common, v_offsets + common

    # one 200 MHz period past the stop, so that the last V edges find their R edges
    margin = 2.0 / params.reference_frequency_hz
    edges = reference_edges_s(params.reference_frequency_hz, stop_s + margin, step_time_s, step_s)
    phases = np.arange(edges.size) % 4
    r_times = edges + r_delays[phases]
    if np.any(np.diff(r_times) <= 0):
        raise ValueError("reference_quad_spacings_s reorder the R phases")

    require_band(params, band)
    knots, intercepts, slopes = band_curve(params, band)
    frequency = float(band_frequency_hz(params, band, vctrl_v))
    phase = -frequency * (REFERENCE_START_S + phase_error_s)

    # divided clock edges due before the start are skipped, keeping their count for the V phases
    first_edge = 0 if phase < 0 else math.floor(phase / (ratio / 2)) + 1

    schedule = sorted(mode_changes)
    mode_times = np.array([0.0] + [float(time) for time, _ in schedule])
    mode_codes = np.array([mode] + [int(code) for _, code in schedule], dtype=np.int64)
    if np.any(np.diff(mode_times) < 0) or np.any((mode_codes < 0) | (mode_codes > 3)):
        raise ValueError("mode changes need times from 0 on and codes 0..3")

    # pump 1 delivers its pulse charge, not its DC current, in each x2 state that the run uses
    ratios = pulse_ratios(params, pump_code, mode_codes)
    currents = np.array([ratios[0] * params.pump1_up_current_a[pump_code],
                         ratios[0] * params.pump1_dn_current_a[pump_code],
                         params.pump2_up_current_a[pump_code], params.pump2_dn_current_a[pump_code]])
    x2_ratio = params.pump1_x2_ratio * ratios[1] / ratios[0]

    top_hz = top_frequency_hz(params)
    capacity = int(stop_s * (12 * params.reference_frequency_hz + 8 * top_hz / ratio)) + 1024
    settings = MODE_TABLE[mode_codes]
    while True:
        state = initial_state(float(vctrl_v), float(vcz_v), phase, first_edge, ratio / 2, held=False)
        result = event_loop(stop_s, r_times, phases.astype(np.int64), v_delays, ratio / 2,
                            knots, intercepts, slopes, params.filter_r_ohm, params.filter_cz_f,
                            params.filter_cp_f, currents, x2_ratio, params.vctrl_leakage_a,
                            params.pfd_reset_delay_s, OVERLAP_MIN_S, mode_times, settings, -1.0, 1.0,
                            *state, capacity)
        if not result[-1]:
            break
        capacity *= 4

    time, vctrl, vcz, edge_time, edge_code, overlap, _ = result
    return Run(
        time_s=time, vctrl_v=vctrl, vcz_v=vcz,
        r_edges_s=[r_times[phases == k] for k in range(4)],
        v_edges_s=[edge_time[edge_code == EDGE_V + k] for k in range(4)],
        fb_rising_s=edge_time[edge_code == EDGE_FB_RISE],
        fb_falling_s=edge_time[edge_code == EDGE_FB_FALL],
        reference_rising_s=edges[0::2],
        overlap_s=overlap, band=band, pump_code=pump_code, mode_code=mode, divide_ratio=ratio,
        step_time_s=step_time_s, step_s=step_s,
    )
