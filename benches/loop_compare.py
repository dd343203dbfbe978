import dataclasses
import math

import numpy as np

from benches import measure
from model import figures
from model import loop as model_loop
from model import parameters

PHASES = 4
QUARTER = 1.25e-9            # nominal spacing of the quadrature phases at 200 MHz
ENABLE_DELAY = 20e-12        # the enable pins' 40 ps ramp reaches VDD/2 halfway


# EDGES OF A RUN

def quad_spacings(edges, start, stop):
    """Mean rising-edge spacing 0-90, 90-180, 180-270 and 270-0 over a window (s)."""
    if len(edges) != PHASES:
        raise ValueError("need four phases")
    result = []
    for k in range(PHASES):
        here = measure.in_window(edges[k], start, stop)
        later = np.sort(np.asarray(edges[(k + 1) % PHASES], dtype=float))
        index = np.searchsorted(later, here, side="right")
        here, index = here[index < later.size], index[index < later.size]
        if here.size == 0:
            raise ValueError(f"phase {90 * k} has no following edge in the window")
        spacing = later[index] - here
        if np.any(spacing > 1.5 * QUARTER):
            raise ValueError(f"phase {90 * ((k + 1) % PHASES)} misses an edge after phase {90 * k}")
        result.append(float(np.mean(spacing)))
    return result


def detector_errors(ref, fb):
    """(time of R, detector, t(Vk) - t(Rk)) at every V edge against its nearest R edge, by time.

    A run must have edges on every phase."""
    for k in range(PHASES):
        if len(fb[k]) == 0 or len(ref[k]) == 0:
            raise ValueError(f"phase {90 * k} has no edges")
    return figures.detector_errors(ref, fb)


def ring_frequency(fb_rising, start, stop, ratio):
    """Ring frequency from the divided clock's rising edges, by a line through them."""
    edges = measure.in_window(fb_rising, start, stop)
    if edges.size < 3:
        raise ValueError("fewer than three divided clock edges to read the ring frequency")
    period = np.polyfit(np.arange(edges.size), edges, 1)[0]
    if not period > 0:
        raise ValueError("divided clock edges do not advance")
    return ratio / period


# MODEL FIT

def model_parameters(reference_hz, ratio, vdd, volts, freqs, pumps, reset_delay_s, filter_rc, ref_spacings,
                     fb_spacings):
    """Parameters of the loop model with one ring table as its only band (band 0).

    pumps is the pump fit of benches.blocks.pump_currents."""
    resistance, cz, cp = filter_rc
    return parameters.Parameters(
        reference_frequency_hz=reference_hz, divide_ratio=ratio, mode_code=2, supply_v=vdd,
        band_control_points_v=[float(v) for v in volts], band_frequencies_hz=[[float(f) for f in freqs]],
        pump_unit_current_a=pumps["pump_unit_current_a"],
        pump1_up_current_a=pumps["pump1_up_current_a"], pump1_dn_current_a=pumps["pump1_dn_current_a"],
        pump2_up_current_a=pumps["pump2_up_current_a"], pump2_dn_current_a=pumps["pump2_dn_current_a"],
        pump1_x2_ratio=pumps["pump1_x2_ratio"], vctrl_leakage_a=pumps["vctrl_leakage_a"],
        pfd_reset_delay_s=reset_delay_s, filter_r_ohm=resistance, filter_cz_f=cz, filter_cp_f=cp,
        reference_quad_spacings_s=list(ref_spacings), feedback_quad_spacings_s=list(fb_spacings),
        generator="loop bench")


# MODEL FROM A RUN'S START

@dataclasses.dataclass
class Start:
    origin_s: float           # run time of the model's zero
    vctrl_v: float
    vcz_v: float
    phase_error_s: float      # delay of the model's first V0 edge against its first R0 edge
    step_s: float             # reference delay, reached before the PFDs take their enable
    enable_s: float           # run time at which the enable pins cross VDD/2
    ring_hz: float            # ring frequency of the run at vctrl_v, PFDs off
    table_hz: float           # the fitted table's at vctrl_v


def run_start(free, free_window, time, vctrl, vcz, enable, step, params, ratio):
    """The model's start from the run's free-running edges (PFDs off, no step) and its filter state.

    The model's zero is placed 1.25 ns before the last free-running R0 edge ahead of the enable,
    so that every PFD takes its enable on the same R edge in both. The reference step is applied
    to the model at once after that edge; in the run it is spread over edges that no PFD compares.
    free is (R edges, V edges, divided clock rising edges, time, vctrl) of the free-running part.
    """
    free_ref, free_fb, free_fb_rising, free_time, free_vctrl = free[:5]
    r0 = measure.in_window(free_ref[0], 0.0, enable - 0.1e-9)
    if r0.size == 0:
        raise ValueError("no free-running R0 edge before the enable")
    first = float(r0[-1])
    v0 = figures.nearest(free_fb[0], [first])[0]
    if abs(v0 - first) > QUARTER:
        raise ValueError("no V0 edge within a quarter period of the start R0 edge")
    r_offsets = model_loop.quadrature_offsets_s(params.reference_quad_spacings_s)
    v_offsets = model_loop.quadrature_offsets_s(params.feedback_quad_spacings_s)
    common = max(0.0, -min(r_offsets.min(), v_offsets.min()))
    origin = first - model_loop.REFERENCE_START_S - r_offsets[0] - common
    if origin < 0:
        raise ValueError("the start R0 edge is too early for the model's first reference edge")

    # the ring against the table along the same vctrl, which leakage moves while the PFDs are off
    volts, freqs = params.band_control_points_v, params.band_frequencies_hz[0]
    edges = measure.in_window(free_fb_rising, *free_window)
    if edges.size < 3:
        raise ValueError("fewer than three divided clock edges to read the ring frequency")
    table_hz = mean_over(free_time, np.interp(free_vctrl, volts, freqs), edges[0], edges[-1])
    vctrl_start = float(np.interp(first, time, vctrl))
    return Start(origin_s=origin, vctrl_v=vctrl_start, vcz_v=float(np.interp(first, time, vcz)),
                 phase_error_s=float(v0 - first - (v_offsets[0] - r_offsets[0])), step_s=step,
                 enable_s=enable + ENABLE_DELAY,
                 ring_hz=ring_frequency(free_fb_rising, *free_window, ratio), table_hz=table_hz)


def mean_over(time, values, start, stop):
    """Time-weighted mean of a sampled waveform over [start, stop]."""
    figures.check_window(start, stop)
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if start < time[0] or stop > time[-1]:
        raise ValueError("window outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start))


def scaled_table(params, scale):
    return params.replace(band_frequencies_hz=[[f * scale for f in row] for row in params.band_frequencies_hz])


def model_run(params, code, start, stop):
    """The model from a run's start to run time stop, with the run's enable and step."""
    return model_loop.simulate(
        params, 0, code, stop - start.origin_s, start.vctrl_v, start.vcz_v, phase_error_s=start.phase_error_s,
        step_time_s=model_loop.REFERENCE_START_S + QUARTER / 2, step_s=start.step_s, mode_code=0,
        mode_changes=[(start.enable_s - start.origin_s, 2)])


def model_response(run, start, first_r0):
    """Model step response from the R0 edge that matches the run's first_r0, on the run's time."""
    edges = np.asarray(run.r_edges_s[0]) + start.origin_s
    matching = float(figures.nearest(edges, [first_r0])[0])
    if abs(matching - first_r0) > 0.1e-9:
        raise ValueError(f"model R0 edge {matching * 1e9:.3f} ns does not meet the run's {first_r0 * 1e9:.3f} ns")
    times, errors = run.step_response(matching - start.origin_s - 0.2e-9)
    return times + start.origin_s, errors


def compare(free, run, free_window, enable, step, params, code, ratio, model_stop, model_hold, run_settled=None,
            settled_window=None):
    """The model from a run's own start against the run.

    free and run are (R edges, V edges, divided clock rising edges, time, vctrl, vcz) of the
    free-running part (PFDs off, no step) and of the run. The run's settled value is run_settled, or
    its mean over settled_window; the model's is its mean over the last model_hold before model_stop.
    The model's ring table is scaled to the ring frequency that the free-running part shows.
    Returns the comparison with the scaled and with the fitted table, and the two responses.
    """
    ref, fb, _, time, vctrl, vcz = run
    start = run_start(free, free_window, time, vctrl, vcz, enable, step, params, ratio)
    scale = start.ring_hz / start.table_hz

    first_r0 = float(measure.in_window(ref[0], enable, time[-1])[0])
    run_times, run_errors = figures.period_response(*detector_errors(ref, fb), first_r0 - 0.1e-9)
    if run_settled is None:
        run_settled = settled_mean(run_times, run_errors, *settled_window)

    result = {"ring_offset_pct": (scale - 1) * 100}
    for label, table in (("", scaled_table(params, scale)), ("_fitted_table", params)):
        # the model starts as far from its own settled value as the run from the run's, so that a
        # static offset of either moves neither the step nor the response about it
        model = model_run(table, code, start, model_stop)
        model_times, model_errors = model_response(model, start, first_r0)
        model_settled = settled_mean(model_times, model_errors, model_stop - model_hold, model_stop)
        shifted = dataclasses.replace(start, phase_error_s=start.phase_error_s + model_settled - run_settled)
        model = model_run(table, code, shifted, model_stop)
        model_times, model_errors = model_response(model, shifted, first_r0)
        model_settled = settled_mean(model_times, model_errors, model_stop - model_hold, model_stop)
        count = min(run_errors.size, model_errors.size)
        if count < run_errors.size - 1:
            raise ValueError(f"the model gives {model_errors.size} periods against the run's {run_errors.size}")
        share, size, difference = response_mismatch(run_errors[:count], model_errors[:count], run_settled,
                                                    model_settled)
        result[f"cmp{label}_pct"] = 100 * share
        if not label:
            result["cmp_step_ps"] = size * 1e12
            result["cmp_largest_difference_ps"] = difference * 1e12
            result["run_settled_ps"] = run_settled * 1e12
            result["model_settled_ps"] = model_settled * 1e12
            rows = np.column_stack([run_times[:count], run_errors[:count] - run_settled,
                                    model_errors[:count] - model_settled])
    return result, rows


# COMPARISON

def response_mismatch(run, model, run_settled, model_settled):
    """Largest difference of two period responses, each about its own settled value, as a share of
    the run's largest excursion from its settled value.

    The excursion is the first period after a phase step, and larger where the run starts off
    frequency and its phase runs away before the loop pulls it back. Returns (share, excursion,
    largest difference), the last two signed and in the unit of the responses.
    """
    run = np.asarray(run, dtype=float)
    model = np.asarray(model, dtype=float)
    if run.ndim != 1 or run.shape != model.shape or run.size < 2:
        raise ValueError("need two responses of equal length, two periods or more")
    values = [run_settled, model_settled]
    if not (np.all(np.isfinite(run)) and np.all(np.isfinite(model)) and all(map(math.isfinite, values))):
        raise ValueError("a response or settled value is not finite")
    run = run - run_settled
    model = model - model_settled
    excursion = float(run[np.argmax(np.abs(run))])
    if excursion == 0:
        raise ValueError("the run stays at its settled value, so there is no step to compare")
    difference = float((run - model)[np.argmax(np.abs(run - model))])
    return abs(difference / excursion), excursion, difference


def settled_mean(times, values, start, stop):
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    figures.check_window(start, stop)
    inside = values[(times >= start) & (times < stop)]
    if inside.size == 0:
        raise ValueError("no period in the settled window")
    return float(inside.mean())
