"""Model bench: the blocks measured at the corner, the loop model fitted to them, and its figures after trim."""

import argparse
import itertools
import json
import math
import sys
import time

import numpy as np

from benches import blocks
from benches import loop_noise
from benches import measure
from benches import ngspice
from benches import osc
from benches import ring_noise
from model import case
from model import linear
from model import loop
from model import parameters
from model.parameters import DIVIDE_RATIOS
from tb import run as logic_run

MODES = ((2, "ds"), (1, "conv"))
DS = 2

# SPUR ESTIMATE
# Each divider's spacings move by the quad_skew row's limit (10 ps, the 3 sigma skew) in every
# zero-sum pattern, and both pumps take the pump_match row's 5% UP/DN mismatch of either sign.
SKEW_S = 10e-12
MISMATCH = 0.05
SPUR_SETTLE_S = 300e-9     # ten of the slowest closed-loop time constant
SPUR_HOLD_S = 40e-9        # eight 200 MHz periods, as the loop bench holds
SUBSTEP_S = 1e-12

# NOISE ESTIMATE
NOISE_RATIO = 12
CLOCK_PATH = ("ref_buffer", "quad_divider", "pfd", "feedback_divider")
SOURCES = ("ring", "pumps", "filter_r") + CLOCK_PATH + ("out_buffer",)
PARTS = ("ring", "pumps", "filter_r", "clock_path", "out_buffer")
RING_OFFSETS = np.unique(np.concatenate([ring_noise.OFFSETS, [1e6]]))
NOISE_FILE = "noise.json"
PULSE_FILE = "pulse_gain.json"

# RING BANDS
# The sign-off run measures the bands that the logic's search can visit at N = 8, 10 and 12, each
# pair it picks from and their neighbours for the window edges. The logic starts its search at
# band 8, and the testbench holds band 0 while the logic is in reset.
SEARCH_SHARE = 0.5           # of the supply, the preset level of the search
SEARCH_MARGIN = 0.02         # both ways followed this near the target, since 64 counts resolve 1.6%
RESET_BANDS = (0, 8)
SEARCH_ROUNDS = 5

# LOGIC
LOGIC_CASES = "cold_start_every_n|mode_switch_while_locked"


# FIT

def generator_note(corner):
    return f"written by benches/model_bench.py from the block runs at corner {corner} (make fit CORNER={corner})"


def hold_voltage(vdd, volts, table, reference_hz=blocks.F_REF):
    """Mean lock voltage (V) over N = 8, 10, 12, each in the band that linear.choose_band takes."""
    ends = [share * vdd for share in linear.GAIN_FIT_SHARES]
    bottoms, tops = ([None if row is None else float(np.interp(level, volts, row)) for row in table]
                     for level in ends)
    locks = []
    for ratio in DIVIDE_RATIOS:
        target = ratio * reference_hz
        try:
            band = linear.headroom_band(bottoms, tops, target)
        except ValueError as error:
            raise blocks.FitError(str(error)) from None
        locks.append(float(np.interp(target, table[band], volts)))
    return float(np.mean(locks))


def search_outcomes(middle, target, band=0, bit=3, margin=SEARCH_MARGIN):
    """Bands on which the logic's binary search can end for one target, and the trial bands that
    it needs and middle does not hold yet.

    middle maps a band to its frequency (Hz) at the search level. The search keeps a band bit while
    that band still reaches the target, from bit 3 down; a trial within margin of the target is
    followed both ways, since the logic's count can fall either side."""
    if bit < 0:
        return {band}, set()
    trial = band | (1 << bit)
    if trial not in middle:
        return set(), {trial}
    ratio = middle[trial] / target
    branches = [trial] * (ratio >= 1 - margin) + [band] * (ratio < 1 + margin)
    ends, missing = set(), set()
    for kept in branches:
        found, needed = search_outcomes(middle, target, kept, bit - 1, margin)
        ends |= found
        missing |= needed
    return ends, missing


def pick_neighbourhood(ends, bands=len(osc.BANDS)):
    """The pair that the logic picks from after each search end, and both neighbours of the pair."""
    chosen = set()
    for end in ends:
        base = min(end, bands - 2)
        chosen |= {band for band in range(base - 1, base + 3) if 0 <= band < bands}
    return chosen


def ring_table(ctx, every_band=False, log=print):
    """Control voltages (V) and one row a band (Hz), None for a band that no figure uses.

    The search is followed in rounds, each measuring the trial bands that the last one asked for."""
    volts = np.array([share * ctx.vdd for share in blocks.CONTROL_SHARES])
    rows = {}

    def measure(bands, name):
        new = sorted(set(bands) - set(rows))
        if new:
            _, table = blocks.band_table(ctx, bands=new, name=name)
            rows.update(zip(new, table))

    if every_band:
        measure(osc.BANDS, "ring_bands")
    else:
        measure(RESET_BANDS, "ring_bands_0")
        targets = [ratio * blocks.F_REF for ratio in DIVIDE_RATIOS]
        for round_ in range(1, SEARCH_ROUNDS + 1):
            middle = {band: float(np.interp(SEARCH_SHARE * ctx.vdd, volts, row)) for band, row in rows.items()}
            outcomes = [search_outcomes(middle, target) for target in targets]
            missing = set().union(*(needed for _, needed in outcomes))
            if not missing:
                break
            measure(missing, f"ring_bands_{round_}")
        else:
            raise blocks.FitError(f"band search not followed to its end in {SEARCH_ROUNDS} rounds")
        ends = set().union(*(found for found, _ in outcomes))
        measure(pick_neighbourhood(ends), "ring_bands_pick")
    log(f"ring_bands_measured = {len(rows)}")
    table = [None if band not in rows else [float(f) for f in rows[band]] for band in osc.BANDS]
    blocks.check_band_table(volts, table)
    return volts, table


def pulse_settings(params):
    """(code, x2) to measure in pulses, x2 off for double-sampling mode and on for conventional mode.

    Each pulse run costs a few minutes, so the middle trimmed code over N = 8, 10, 12 is measured,
    and the lowest or highest one too where it lies beyond loop.PULSE_CODE_REACH of it."""
    codes = sorted(linear.trim_point(params, ratio)[2] for ratio in DIVIDE_RATIOS)
    middle = codes[len(codes) // 2]
    measured = {middle} | {code for code in (codes[0], codes[-1]) if abs(code - middle) > loop.PULSE_CODE_REACH}
    return [(code, x2) for x2 in (0, 1) for code in sorted(measured)]


def pulse_runs(ctx, hold_v, settings, pumps):
    """blocks.pulse_gain's rows over the gain windows alone, and the PFD reset delay (s).

    The model takes nothing from the outer points of the curve. The reset delay is the UP and DN
    pulse width of every PFD in the zero-delay window of the first double-sampling run, where R and
    V come through identical paths, as in blocks.reset_delay."""
    delays = blocks.PULSE_GAIN_DELAYS
    settings = blocks.pulse_settings(settings)
    states = blocks.pulse_states(ctx, [hold_v] * len(settings), settings)
    probes, names = blocks.pulse_reset_control(ctx.vdd, delays.index(0.0))
    rows, reset = [], None
    for (code, x2), state in zip(settings, states):
        name = f"pulse_code{code:02d}_x2{x2}"
        extra = probes if x2 == 0 and reset is None else ""
        charges = blocks.pulse_run(ctx, name, hold_v, code, x2, state, delays, extra=extra)
        if extra:
            log = (ctx.workdir / f"{name}.log").read_text(errors="replace")
            reset = blocks.pulse_reset_delay(ngspice.measures(log, names), names)
        rows.append(blocks.pulse_row(code, x2, hold_v, delays, charges, blocks.dc_pump1_current(pumps, code, x2)))
    if reset is None:
        raise blocks.FitError("no double-sampling pulse run to read the reset delay from")
    return rows, reset


def timed(function, *args):
    mark = time.monotonic()
    result = function(*args)
    return result, time.monotonic() - mark


def fit(ctx, log=print, every_band=False):
    """Every block run at the corner and the fitted Parameters, with the time each step took.

    Returns the parameters, the hold voltage, the pulse rows of pulse_runs and the ring's
    phase noise at the trimmed lock point of N = 12. every_band measures all sixteen bands, which
    the logic bench's cases need, in place of those that the figures use."""
    (volts, table), ring_time = timed(ring_table, ctx, every_band, log)
    log(f"ring_seconds = {ring_time:.1f}")
    hold = hold_voltage(ctx.vdd, volts, table)

    pumps, pump_time = timed(blocks.pump_currents, ctx, hold)
    spacings, clock_time = timed(blocks.quad_spacings, ctx)
    log(f"pump_seconds = {pump_time:.1f}")
    log(f"clock_seconds = {clock_time:.1f}")

    # The trim needs only the band table, so the codes to measure in pulses come from parameters
    # fitted before the pulse runs, which then give the pulse gain and the reset delay
    params = blocks.fit_parameters(ctx.vdd, volts, table, pumps, 0.0, spacings, blocks.scaled_filter(ctx),
                                   generator_note(ctx.name))
    band, vctrl, _ = linear.trim_point(params, NOISE_RATIO)
    (pulses, reset), pulse_time = timed(pulse_runs, ctx, hold, pulse_settings(params), pumps)
    ring, ring_noise_time = timed(ring_noise.ring_phase_noise, ctx, band, vctrl, RING_OFFSETS)
    log(f"pulse_seconds = {pulse_time:.1f}")
    log(f"ring_noise_seconds = {ring_noise_time:.1f}")
    (ctx.workdir / PULSE_FILE).write_text(json.dumps(pulses, indent=1) + "\n")
    params = params.replace(pfd_reset_delay_s=reset, pump1_pulse_gain=blocks.pulse_gain_field(pulses))
    return params, hold, pulses, ring


def pulse_report(pulses, out=print):
    for row in pulses:
        tag = f"c{row['code']}_x2{row['x2']}"
        out(f"pulse_current_ua_{tag} = {row['pulse_current_a'] * 1e6:.4f}")
        out(f"pulse_dc_current_ua_{tag} = {row['dc_current_a'] * 1e6:.4f}")
        out(f"pulse_ratio_{tag} = {row['ratio']:.4f}")
        for delay, charge in zip(row["delays_s"], row["charges_c"]):
            label = f"{'m' if delay < 0 else 'p'}{abs(delay) * 1e12:.0f}ps"
            out(f"pulse_charge_fc_{tag}_{label} = {charge * 1e15:.5f}")
    out(f"pulse_ratio_min = {min(row['ratio'] for row in pulses):.4f}")
    out(f"pulse_ratio_max = {max(row['ratio'] for row in pulses):.4f}")


# OUTPUT PHASE

def control_voltage_between_events(run, params, start_s, stop_s, substep_s=SUBSTEP_S):
    """vctrl (V) on a grid of at most substep_s that holds every event in [start_s, stop_s].

    Between two events the pump current is constant, so it is the filter's charge change over the
    interval, and vctrl follows the filter's exact solution from the earlier event's state."""
    times, vctrl, vcz = run.time_s, run.vctrl_v, run.vcz_v
    r_ohm, cz_f, cp_f = params.filter_r_ohm, params.filter_cz_f, params.filter_cp_f
    charge = cp_f * vctrl + cz_f * vcz
    inside = np.nonzero((times[1:] > start_s) & (times[:-1] < stop_s) & (np.diff(times) > 0))[0]
    if inside.size == 0:
        raise ValueError("no event interval in the window")

    grid, values = [], []
    for index in inside:
        t0, t1 = times[index], times[index + 1]
        current = (charge[index + 1] - charge[index]) / (t1 - t0)
        a, b, c, tau = loop.control_voltage_coefficients(vctrl[index], vcz[index], current, r_ohm, cz_f, cp_f)
        pieces = max(1, int(math.ceil((t1 - t0) / substep_s)))
        s = np.linspace(0.0, t1 - t0, pieces + 1)[:-1]
        grid.append(t0 + s)
        values.append(a + b * s + c * np.exp(-s / tau))
    last = inside[-1] + 1
    grid.append([times[last]])
    values.append([vctrl[last]])
    return np.concatenate(grid), np.concatenate(values)


def output_crossings(run, params, start_s, stop_s):
    """Rising-edge times (s) of the ring output, its phase integrated over vctrl(t) in the run's band."""
    grid, vctrl = control_voltage_between_events(run, params, start_s, stop_s)
    frequency = loop.band_frequency_hz(params, run.band, vctrl)
    cycles = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(grid))])
    whole = np.arange(1, math.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles, grid)


# SPUR ESTIMATE

def skew_patterns(skew_s=SKEW_S):
    """Zero-sum moves of the four spacings by plus or minus skew_s, and no move."""
    patterns = [np.zeros(4)]
    for signs in itertools.product((1, -1), repeat=4):
        if sum(signs) == 0:
            patterns.append(skew_s * np.array(signs, dtype=float))
    return patterns


def pump_split(params, shares):
    """Changes that put each pump of shares at UP (1 + share / 2) and DN (1 - share / 2) of its mean."""
    changes = {}
    for pump, share in shares.items():
        up = np.array(getattr(params, f"{pump}_up_current_a"))
        dn = np.array(getattr(params, f"{pump}_dn_current_a"))
        mean = (up + dn) / 2
        changes[f"{pump}_up_current_a"] = list(mean * (1 + share / 2))
        changes[f"{pump}_dn_current_a"] = list(mean * (1 - share / 2))
    return changes


def mismatched(params, share):
    """Both pumps with UP at (1 + share / 2) and DN at (1 - share / 2) of their mean, at every code."""
    return params.replace(**pump_split(params, {"pump1": share, "pump2": share}))


def spur_in_lock(params, ratio, mode_code=DS):
    """Largest reference spur (dBc) of the model held in lock, read from the output phase."""
    figures = linear.loop_figures(params, ratio, mode_code)
    stop = SPUR_SETTLE_S + SPUR_HOLD_S
    run = loop.simulate(params, figures["band"], figures["pump_code"], stop, figures["vctrl_v"],
                        mode_code=mode_code, divide_ratio=ratio)
    start = stop - SPUR_HOLD_S
    locked, _, _ = measure.lock_check(run.reference_rising_s, run.fb_rising_s, start, stop)
    if not locked:
        raise ValueError(f"model not in lock for the spur at N = {ratio}")
    spur, _ = measure.spur_dbc(output_crossings(run, params, start, stop), start, stop)
    return spur


def spur_estimate(params, ratio, mode_code=DS, skew_s=SKEW_S, mismatch=MISMATCH):
    """Worst spur (dBc) over the skew patterns of both dividers and both signs of pump mismatch."""
    reference = np.array(params.reference_quad_spacings_s)
    feedback = np.array(params.feedback_quad_spacings_s)
    worst = (-math.inf, None)
    for share in (mismatch, -mismatch):
        pumped = mismatched(params, share)
        for r_move, v_move in itertools.product(skew_patterns(skew_s), repeat=2):
            trial = pumped.replace(reference_quad_spacings_s=list(reference + r_move),
                                   feedback_quad_spacings_s=list(feedback + v_move))
            spur = spur_in_lock(trial, ratio, mode_code)
            if spur > worst[0]:
                worst = (spur, (share, r_move, v_move))
    return worst


# NOISE ESTIMATE

def noise_parts(by_source_ps):
    """rms jitter (ps) of each printed part, the clock path's blocks taken together, and rj_ps."""
    missing = [name for name in SOURCES if name not in by_source_ps]
    if missing:
        raise ValueError(f"the noise estimate has no {', '.join(missing)}")
    unknown = sorted(set(by_source_ps) - set(SOURCES))
    if unknown:
        raise ValueError(f"the noise estimate has an unknown source {unknown[0]}")
    values = {name: float(by_source_ps[name]) for name in SOURCES}
    for name, value in values.items():
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"jitter of {name} is {by_source_ps[name]!r}")
    parts = {name: values[name] for name in ("ring", "pumps", "filter_r", "out_buffer")}
    parts["clock_path"] = math.sqrt(sum(values[name] ** 2 for name in CLOCK_PATH))
    parts = {name: parts[name] for name in PARTS}
    return parts, math.sqrt(sum(value ** 2 for value in parts.values()))


def run_name(ctx):
    try:
        return str(ctx.workdir.resolve().relative_to(ngspice.ROOT))
    except ValueError:
        return str(ctx.workdir.resolve())


def at_offset(offsets, values, offset):
    offsets = np.asarray(offsets, dtype=float)
    index = int(np.argmin(np.abs(np.log(offsets / offset))))
    if abs(offsets[index] / offset - 1) > 1e-6:
        raise ValueError(f"no offset at {offset:.3e} Hz")
    return float(np.asarray(values, dtype=float)[index])


def noise_estimate(ctx, params, log=print, ring=None):
    """Ring phase noise and loop noise at N = 12, double-sampling mode, at the trimmed lock point.

    ring is the ring's phase noise at that point where fit has run it already. The static phase
    error of the model's step case is passed on, since it keeps one pump on for part of every
    comparison."""
    row = linear.loop_figures(params, NOISE_RATIO, DS)
    _, step = case.step_case(params, mode_code=DS, divide_ratio=NOISE_RATIO)

    if ring is None:
        mark = time.monotonic()
        ring = ring_noise.ring_phase_noise(ctx, row["band"], row["vctrl_v"], RING_OFFSETS)
        log(f"ring_noise_seconds = {time.monotonic() - mark:.1f}")

    mark = time.monotonic()
    result = loop_noise.estimate(ctx, row["vctrl_v"], row["kvco_hz_per_v"], row["pump_code"], ring,
                                 step["spe_signed_ps"] * 1e-12, loop.pulse_ratio(params, row["pump_code"], DS))
    log(f"loop_noise_seconds = {time.monotonic() - mark:.1f}")
    if not result["ring_included"]:
        raise ValueError("the ring is not in the noise estimate")
    parts, total = noise_parts(result["by_source_ps"])
    if not math.isclose(total, result["rj_ps"], rel_tol=1e-9):
        raise ValueError(f"parts add to {total:.4f} ps against {result['rj_ps']:.4f} ps")

    record = loop_noise.plain(result)
    record.pop("clock_rows")
    record.update({
        "run": run_name(ctx), "origin": "model with schematic .noise and the ring's ISF, estimate",
        "divide_ratio": NOISE_RATIO, "mode": "double-sampling", "band": row["band"], "model_bw_hz": row["bw_hz"],
        "parts_ps": parts,
        "ring": {
            "frequency_hz": ring["frequency_hz"], "power_w": ring["power_w"],
            "l_1mhz_dbc_hz": at_offset(ring["offsets_hz"], ring["l_dbc_hz"], 1e6),
            "flicker_corner_hz": ring["flicker_corner_hz"], "fom_dbc_hz": ring["fom_dbc_hz"],
            "isf_rms": ring["isf_rms"], "kick_linearity": ring["kick_linearity"],
            "offsets_hz": ring["offsets_hz"].tolist(), "l_dbc_hz": ring["l_dbc_hz"].tolist(),
            "l_thermal_dbc_hz": ring["l_thermal_dbc_hz"].tolist(),
            "l_flicker_dbc_hz": ring["l_flicker_dbc_hz"].tolist(),
        },
    })
    (ctx.workdir / NOISE_FILE).write_text(json.dumps(loop_noise.plain(record), indent=1) + "\n")
    return record


def noise_report(record, out=print):
    ring = record["ring"]
    out(f"noise_band = {record['band']}")
    out(f"noise_vctrl_v = {record['vctrl_v']:.4f}")
    out(f"noise_code = {record['pump_code']}")
    out(f"noise_kvco_ghz_per_v = {record['kvco_hz_per_v'] / 1e9:.4f}")
    out(f"noise_pump_current_ua = {record['pump_current_a'] * 1e6:.4f}")
    out(f"noise_bw_mhz = {record['bandwidth_hz'] / 1e6:.4f}")
    out(f"noise_reset_share = {record['reset_share']:.5f}")
    out(f"noise_spe_ps = {record['static_error_s'] * 1e12:.3f}")
    out(f"ring_frequency_ghz = {ring['frequency_hz'] / 1e9:.4f}")
    out(f"ring_power_uw = {ring['power_w'] * 1e6:.2f}")
    out(f"ring_l_1mhz_dbc_hz = {ring['l_1mhz_dbc_hz']:.2f}")
    out(f"ring_flicker_corner_mhz = {ring['flicker_corner_hz'] / 1e6:.3f}")
    out(f"ring_fom_dbc_hz = {ring['fom_dbc_hz']:.2f}")
    for name in CLOCK_PATH:
        out(f"rj_{name}_ps = {record['by_source_ps'][name]:.4f}")
    for name, value in record["parts_ps"].items():
        out(f"rj_{name}_ps = {value:.4f}")
    out("# rj_ps is an estimate from the model: ngspice has no periodic noise analysis and its devices "
        "are silent in transient, so every source comes from .noise and the ring's ISF, taken through "
        "its closed-loop transfer over 100 kHz to 200 MHz at N = 12, double-sampling mode")
    out(f"rj_ps = {record['rj_ps']:.4f}")


# FIGURES

def loop_rows(params, trims=None):
    """Band, trim and linear figures at every N in both modes, with the code the true slope would give.

    trims holds the logic's (band, code) for each (N, mode name); where it has none, the model's own
    band choice and trim rule stand in."""
    trims = trims or {}
    rows = []
    for mode, name in MODES:
        for ratio in DIVIDE_RATIOS:
            row = linear.loop_figures(params, ratio, mode, trim=trims.get((ratio, name)))
            row["trim_from"] = "logic" if (ratio, name) in trims else "model"
            row["mode_name"] = name
            row["kvco_fit_hz_per_v"] = linear.gain_fit_hz_per_v(params, row["band"])
            row["code_true"] = linear.trim_code(row["kvco_hz_per_v"], ratio, params.supply_v)
            rows.append(row)
    return rows


def report(params, hold, out=print, trims=None):
    out(f"supply_v = {params.supply_v:.4f}")
    out(f"pump_hold_v = {hold:.4f}")
    out(f"pump_unit_ua = {params.pump_unit_current_a * 1e6:.4f}")
    out(f"pump1_code33_ua = {0.5 * (params.pump1_up_current_a[33] + params.pump1_dn_current_a[33]) * 1e6:.4f}")
    out(f"pump1_x2_ratio = {params.pump1_x2_ratio:.4f}")
    for pump in ("pump1", "pump2"):
        up = np.array(getattr(params, f"{pump}_up_current_a")[8:])
        dn = np.array(getattr(params, f"{pump}_dn_current_a")[8:])
        out(f"{pump}_mismatch_max_pct = {100 * np.max(np.abs(up - dn) / ((up + dn) / 2)):.3f}")
    out(f"leakage_na = {params.vctrl_leakage_a * 1e9:.4f}")
    out(f"reset_delay_ps = {params.pfd_reset_delay_s * 1e12:.2f}")
    for side in ("reference", "feedback"):
        spacings = np.array(getattr(params, f"{side}_quad_spacings_s"))
        out(f"{side}_skew_ps = {1e12 * np.max(np.abs(spacings - spacings.mean())):.3f}")
    out(f"filter_r_kohm = {params.filter_r_ohm / 1e3:.4f}")
    out(f"filter_cz_pf = {params.filter_cz_f * 1e12:.4f}")
    out(f"filter_cp_pf = {params.filter_cp_f * 1e12:.4f}")

    rows = loop_rows(params, trims)
    for row in rows:
        tag = f"n{row['divide_ratio']}_{row['mode_name']}"
        if row["trim_from"] != "logic":
            out(f"# {tag}: band and code from the model's own rule, the logic did not trim here")
        out(f"band_{tag} = {row['band']}")
        out(f"vctrl_{tag} = {row['vctrl_v']:.4f}")
        out(f"kvco_fit_ghz_per_v_{tag} = {row['kvco_fit_hz_per_v'] / 1e9:.4f}")
        out(f"kvco_ghz_per_v_{tag} = {row['kvco_hz_per_v'] / 1e9:.4f}")
        out(f"code_{tag} = {row['pump_code']}")
        out(f"code_true_slope_{tag} = {row['code_true']}")
        out(f"bw_mhz_{tag} = {row['bw_hz'] / 1e6:.4f}")
        out(f"pm_deg_{tag} = {row['pm_deg']:.3f}")

    locked_all = 1
    for mode, name in MODES:
        for ratio in DIVIDE_RATIOS:
            _, result = case.step_case(params, mode_code=mode, divide_ratio=ratio)
            tag = f"n{ratio}_{name}"
            out(f"locked_{tag} = {result['locked']}")
            out(f"step_spe_ps_{tag} = {result['spe_signed_ps']:.3f}")
            locked_all = min(locked_all, result["locked"])
    out(f"locked_all = {locked_all}")

    spurs = {}
    for ratio in DIVIDE_RATIOS:
        spur, (share, r_move, v_move) = spur_estimate(params, ratio)
        spurs[ratio] = spur
        out(f"spur_3sigma_dbc_n{ratio} = {spur:.3f}")
        out(f"# worst pattern at N = {ratio}: pump mismatch {share:+.2f}, "
            f"reference moves {np.round(r_move * 1e12).astype(int).tolist()} ps, "
            f"feedback moves {np.round(v_move * 1e12).astype(int).tolist()} ps")
    out("# spur_3sigma_dbc is an estimate from the model at 3 sigma skew and 5% pump mismatch, "
        "double-sampling mode")
    out(f"spur_3sigma_dbc = {max(spurs.values()):.3f}")

    worst = linear.worst(rows)
    out(f"bw_min_mhz = {worst['bw_min_hz'] / 1e6:.4f}")
    out(f"bw_max_mhz = {worst['bw_max_hz'] / 1e6:.4f}")
    out(f"pm_min_deg = {worst['pm_min_deg']:.3f}")
    edges = edge_report(params, out, trims)
    return worst, edges


def edge_report(params, out=print, trims=None):
    """Bandwidth and margin at both window edges of every N and mode, and the worst over them and
    the natural points."""
    rows = []
    for mode, name in MODES:
        for ratio in DIVIDE_RATIOS:
            for row in linear.edge_figures(params, ratio, mode, trim=(trims or {}).get((ratio, name))):
                rows.append(row)
                if row["side"] == "natural":
                    continue
                tag = f"{row['side']}_n{ratio}_{name}"
                out(f"edge_frequency_ghz_{tag} = {row['frequency_hz'] / 1e9:.4f}")
                out(f"edge_vctrl_{tag} = {row['vctrl_v']:.4f}")
                out(f"edge_clipped_{tag} = {int(row['clipped'])}")
                out(f"edge_kvco_ghz_per_v_{tag} = {row['kvco_hz_per_v'] / 1e9:.4f}")
                out(f"edge_bw_mhz_{tag} = {row['bw_hz'] / 1e6:.4f}")
                out(f"edge_pm_deg_{tag} = {row['pm_deg']:.3f}")
    clipped = [row for row in rows if row["clipped"]]
    if clipped:
        out("# window edges clipped to the control range: " + ", ".join(
            f"{row['side']} n{row['divide_ratio']} mode {row['mode_code']}" for row in clipped))
    worst = linear.worst(rows)
    out(f"bw_edge_min_mhz = {worst['bw_min_hz'] / 1e6:.4f}")
    out(f"bw_edge_max_mhz = {worst['bw_max_hz'] / 1e6:.4f}")
    out(f"pm_edge_min_deg = {worst['pm_min_deg']:.3f}")
    return worst


# LOGIC

def logic_runs(ctx, params_path):
    """The logic's cold start at every N in both modes and its mode switch, in Icarus under cocotb,
    closed around this corner's fitted model."""
    build_dir = ctx.workdir / "logic" / "sim_build"
    runner = logic_run.build(build_dir)
    return logic_run.run(runner, build_dir, params_path, ctx.name, ctx.workdir / "logic", LOGIC_CASES)


def logic_report(rows, out=print):
    """Lock time from reset at every N and mode, and the mode switch; returns the logic's trims.

    lock_time_us is printed only when every cold start locked, so that a case that failed or never
    ran leaves the row without a figure rather than with the best of the others."""
    trims, times = {}, {}
    for row in rows:
        out(f"logic_case_{row['case']} = {int(row['passed'])}")
        if not row["passed"]:
            out(f"# {row['case']} failed: {row['reason']}")
            continue
        if row["case"].startswith("cold_start_n"):
            ratio, mode = row["case"].removeprefix("cold_start_n").split("_")
            figures = row["figures"]
            tag = f"n{ratio}_{mode}"
            times[tag] = figures["lock_time_us"]
            trims[(int(ratio), mode)] = (figures["band"], figures["pump_code"])
            out(f"lock_time_us_{tag} = {figures['lock_time_us']:.4f}")
            out(f"logic_band_{tag} = {figures['band']}")
            out(f"logic_code_{tag} = {figures['pump_code']}")
    expected = {f"n{ratio}_{name}" for ratio in DIVIDE_RATIOS for _, name in MODES}
    if set(times) == expected:
        out("# lock_time_us: from the reset release to 30 ppm over 40 ns windows after the last release, "
            "band search and trim included, logic in Icarus closed around the fitted model")
        out(f"lock_time_us = {max(times.values()):.4f}")
    else:
        out(f"# lock_time_us not measured: no locked cold start at {sorted(expected - set(times))}")
    switch = [row for row in rows if row["case"] == "mode_switch"]
    if len(switch) != 1:
        out("# mode_switch_locked not measured: the mode switch case did not run")
    else:
        out(f"mode_switch_locked = {int(switch[0]['passed'] and switch[0]['figures'].get('mode_switch_locked') == 1)}")
    return trims


def main(argv=None):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--fit-out", help="also write the fitted parameter file here, with every band measured")
    args, rest = parser.parse_known_args(argv)
    started = time.monotonic()
    ctx = ngspice.from_environment(blocks.CELLS, __file__, rest)

    params, hold, pulses, ring = fit(ctx, every_band=args.fit_out is not None)
    fitted = ctx.workdir / "fitted.json"
    parameters.save(params, fitted)
    if args.fit_out:
        parameters.save(params, args.fit_out)

    noise = noise_estimate(ctx, params, ring=ring)
    rows, logic_time = timed(logic_runs, ctx, fitted)
    print(f"logic_seconds = {logic_time:.1f}")
    pulse_report(pulses)
    trims = logic_report(rows)
    report(params, hold, trims=trims)
    noise_report(noise)
    print(f"bench_seconds = {time.monotonic() - started:.1f}")
    return 0


def guarded(argv=None):
    try:
        return main(argv)
    except (ngspice.SimulationError, logic_run.LogicBenchError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(guarded())
