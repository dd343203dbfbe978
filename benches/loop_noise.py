"""Random jitter estimate of the loop: pump, filter and clock path noise from .noise, each taken
through its closed-loop transfer with the free-running ring's phase noise, 100 kHz to 200 MHz."""

import argparse
import json
import math
import pathlib
import re
import sys
import time as clock

import numpy as np

from benches import loop
from benches import measure
from benches import ngspice
from model import linear

CELLS = ["ref_buffer", "quad_divider", "pfd", "pump_logic", "charge_pump",
         "loop_filter", "ring_vco", "feedback_divider", "bias_gen", "out_buffer"]

BAND = (100e3, 200e6)        # integration band of the specification's jitter row
GRID_POINTS = 401            # log-spaced on BAND
F_REF = loop.F_REF
COMPARISON_S = 0.5 / F_REF   # double-sampling mode
KINDS = {
    "ring": "dBc/Hz",              # free-running output phase noise, single sideband
    "pump_current": "A^2/Hz",      # into vctrl
    "control_voltage": "V^2/Hz",   # at vctrl, pump output open
    "reference_time": "s^2/Hz",    # timing error at the detector, one-sided
    "output_time": "s^2/Hz",       # timing error added after the loop
}

# .NOISE SWEEPS
PUMP_SWEEP = (1e3, 1e10, 10)     # start, stop, points a decade
NODE_SWEEP = (1e5, 1e13, 10)     # a switching node's noise reaches well past 100 GHz
HOLD_HENRY = 1e6                 # DC hold that is open above a few hundred Hz
RAMP = 20e-9                     # supply and pins of the pump start-up
START = 150e-9                   # bias_gen and the pump mirrors settled, as in the loop bench
# The start-up only gives the operating point its starting levels: 100 ps against 50 ps moved
# rj_pumps_ps by 0.3% at ff_cold (schematic, model bench).
START_STEP = 100e-12

# CLOCK PATH RUNS
# At 2 ps against 1 ps the slew read across the edges falls, and rj_pfd_ps rose 9% at ff_cold and
# rj_feedback_divider_ps 6% at ss_hot (schematic, model bench). Those sources add 0.08 ps in
# quadrature to about 1 ps, so the figure errs high by under 0.1%, and the decks take a third
# less time.
REFERENCE_STEP = 2e-12
FEEDBACK_STEP = 2e-12
# The edges read are the first after these. In the tt run of 3178280 (schematic, model bench) the
# reference chain read the R0 edge at 6.06 ns from a settle of 1.5 to 4 ns, and the pump 1 overlaps
# came every 1.25 ns from 1.08 ns. The feedback chains read clk_fb at 3.81 ns and clk_out at 2.02 ns
# with the same slews, to four digits, as clk_fb at 6.31 ns and clk_out at 4.08 ns.
SETTLED = 2.5e-9
FEEDBACK_SETTLED = 2e-9
REFERENCE_STOP = SETTLED + 4 * COMPARISON_S + 0.3e-9
FEEDBACK_STOP = 4.5e-9
RELEASE = 0.6e-9
RING_HZ = loop.TARGET


# SPECTRA

def spectrum(name, offsets_hz, density, kind):
    """Offsets and density of one source as float arrays, or ValueError when they are unusable."""
    if kind not in KINDS:
        raise ValueError(f"{name}: unknown kind {kind!r}")
    offsets = np.asarray(offsets_hz, dtype=float)
    values = np.asarray(density, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2:
        raise ValueError(f"{name}: needs two or more offsets")
    if values.shape != offsets.shape:
        raise ValueError(f"{name}: {values.size} densities for {offsets.size} offsets")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name}: holds a value that is not finite")
    if np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
        raise ValueError(f"{name}: offsets must be positive and strictly increasing")
    if kind != "ring" and np.any(values <= 0):
        raise ValueError(f"{name}: a density of {values.min():.3e} {KINDS[kind]} is not positive")
    if offsets[0] > BAND[0] * (1 + 1e-9) or offsets[-1] < BAND[1] * (1 - 1e-9):
        raise ValueError(f"{name}: offsets {offsets[0]:.3e} to {offsets[-1]:.3e} Hz do not cover "
                         f"{BAND[0]:.0e} to {BAND[1]:.0e} Hz")
    return offsets, values


def grid(points=GRID_POINTS):
    return np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), points)


def on_grid(offsets, values, frequencies):
    """Log-log interpolation of a positive density."""
    return 10 ** np.interp(np.log10(frequencies), np.log10(offsets), np.log10(values))


def integrate(frequencies, density):
    """Integral of a density taken as a power law between points, exact for f^k segments."""
    f = np.asarray(frequencies, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.size < 2 or np.any(np.diff(f) <= 0) or np.any(s <= 0):
        raise ValueError("integration needs rising frequencies and a positive density")
    ratio = f[1:] / f[:-1]
    slope = np.log(s[1:] / s[:-1]) / np.log(ratio)
    exponent = slope + 1
    # a 1/f segment has no power-law antiderivative, so it takes the log
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    part = np.where(flat, s[:-1] * f[:-1] * np.log(ratio), s[:-1] * f[:-1] * (ratio ** safe - 1) / safe)
    return float(np.sum(part))


def phase_density(l_dbc_hz):
    """One-sided phase noise in rad^2/Hz from single-sideband L(f)."""
    return 2 * 10 ** (np.asarray(l_dbc_hz, dtype=float) / 10)


def l_dbc(phase_rad2_hz):
    return 10 * np.log10(np.asarray(phase_rad2_hz, dtype=float) / 2)


def rms_jitter_s(frequencies, phase_rad2_hz, carrier_hz):
    if not carrier_hz > 0:
        raise ValueError("carrier frequency must be positive")
    return math.sqrt(integrate(frequencies, phase_rad2_hz)) / (2 * math.pi * carrier_hz)


def white_jitter(sigma_s, rate_hz):
    """Flat one-sided density of independent timing errors of sigma_s at rate_hz, up to rate_hz / 2."""
    if not sigma_s > 0 or not rate_hz > 0:
        raise ValueError("jitter and edge rate must be positive")
    if rate_hz / 2 < BAND[1]:
        raise ValueError(f"edges at {rate_hz:.3e} Hz do not reach {BAND[1]:.0e} Hz")
    offsets = np.array([BAND[0], rate_hz / 2])
    return offsets, np.full(2, 2 * sigma_s ** 2 / rate_hz)


# CLOSED LOOP

LOOP_FIELDS = ("detector_gain_a_per_rad", "kvco_hz_per_v", "divide_ratio", "r_ohm", "cz_f", "cp_f",
               "delay_s", "reference_hz")


def check_loop(values):
    missing = [key for key in LOOP_FIELDS if key not in values]
    if missing:
        raise ValueError(f"loop is missing {', '.join(missing)}")
    for key in LOOP_FIELDS:
        value = float(values[key])
        if not math.isfinite(value) or value < 0 or (value == 0 and key != "delay_s"):
            raise ValueError(f"loop {key} = {values[key]!r} is not usable")
    return {key: float(values[key]) for key in LOOP_FIELDS}


def open_loop(values, frequencies):
    return linear.open_loop_gain(frequencies, values["detector_gain_a_per_rad"], values["kvco_hz_per_v"],
                                 values["divide_ratio"], values["r_ohm"], values["cz_f"], values["cp_f"],
                                 values["delay_s"])


def transfer(kind, values, frequencies):
    """|H|^2 from a source's density to the output phase in rad^2/Hz."""
    gain = open_loop(values, frequencies)
    error = 1 / (1 + gain)
    follow = gain / (1 + gain)
    carrier = values["divide_ratio"] * values["reference_hz"]
    if kind == "ring":
        return np.abs(error) ** 2
    if kind == "pump_current":
        return np.abs(values["divide_ratio"] / values["detector_gain_a_per_rad"] * follow) ** 2
    if kind == "control_voltage":
        # 2 pi Kvco / s at s = j 2 pi f, less what the loop takes back
        return np.abs(values["kvco_hz_per_v"] / frequencies * error) ** 2
    if kind == "reference_time":
        return np.abs(2 * math.pi * carrier * follow) ** 2
    if kind == "output_time":
        return np.full(np.shape(frequencies), (2 * math.pi * carrier) ** 2)
    raise ValueError(f"unknown kind {kind!r}")


def jitter_estimate(sources, loop_values, points=GRID_POINTS):
    """Output phase noise and rms jitter of each source and their root sum of squares.

    sources maps a name to {"kind", "offsets_hz", "density"} in the units of KINDS.
    """
    if not sources:
        raise ValueError("no noise source given")
    values = check_loop(loop_values)
    carrier = values["divide_ratio"] * values["reference_hz"]
    frequencies = grid(points)
    by_source, spectra = {}, {}
    for name, source in sources.items():
        for key in ("kind", "offsets_hz", "density"):
            if key not in source:
                raise ValueError(f"{name}: missing {key}")
        kind = source["kind"]
        offsets, density = spectrum(name, source["offsets_hz"], source["density"], kind)
        if kind == "ring":
            level = on_grid(offsets, phase_density(density), frequencies)
        else:
            level = on_grid(offsets, density, frequencies)
        output = level * transfer(kind, values, frequencies)
        spectra[name] = output
        by_source[name] = rms_jitter_s(frequencies, output, carrier) * 1e12
    total = np.sum(list(spectra.values()), axis=0)
    return {
        "rj_ps": math.sqrt(sum(value ** 2 for value in by_source.values())),
        "by_source_ps": by_source,
        "largest_source": max(by_source, key=by_source.get),
        "offsets_hz": frequencies,
        "l_dbc_hz_by_source": {name: l_dbc(level) for name, level in spectra.items()},
        "l_dbc_hz_total": l_dbc(total),
        "carrier_hz": carrier,
    }


def loop_values(detector_gain, kvco, divide_ratio, r_ohm, cz_f, cp_f):
    return {"detector_gain_a_per_rad": detector_gain, "kvco_hz_per_v": kvco, "divide_ratio": divide_ratio,
            "r_ohm": r_ohm, "cz_f": cz_f, "cp_f": cp_f, "delay_s": 0.5 * COMPARISON_S, "reference_hz": F_REF}


# PUMP NOISE

def noise_control(output, source, sweep, data_file, plot):
    start, stop, per_decade = sweep
    return ["set wr_singlescale", "set wr_vecnames",
            f"noise v({output}) {source} dec {per_decade} {start:.3e} {stop:.3e}",
            f"setplot {plot}", f"wrdata {data_file} onoise_spectrum"]


def noise_input():
    # a detached input, since .noise needs one with an AC value and the output noise is all we read
    return ["Vnoise_in noise_in 0 dc 0 ac 1", "Rnoise_in noise_in 0 1k"]


def read_noise(path):
    """Frequencies and output density (units^2/Hz) of a wrdata of onoise_spectrum."""
    try:
        data = measure.load_wrdata(path)
    except ValueError as error:
        raise ngspice.SimulationError(str(error)) from None
    if "onoise_spectrum" not in data:
        raise ngspice.SimulationError(f"{path} has no onoise_spectrum column")
    frequency, level = data["time"], data["onoise_spectrum"]
    if np.any(level <= 0):
        raise ngspice.SimulationError(f"{path} holds a zero or negative noise density")
    return frequency, level ** 2


# (UP, DN) of pump 1 in each noise run
PUMP_STATES = {"both_on": (1, 1), "both_off": (0, 0), "up_on": (1, 0), "dn_on": (0, 1)}
# The nodes between the off DAC switch pairs barely conduct at -40 C and still drift at the end
# of the start-up, so at ff_cold Newton fails from the transient's levels through gmin and source
# stepping. An operating point with 1 pS from every node to ground converges from them, and the
# .noise run keeps that shunt and starts from its levels, because with the holds' degenerated pairs
# the operating point without it failed at ff_cold with both switches on, even from those levels.
# 1 pS moves at most 0.7 pA a node, under 1e-7 of the pump current at code 8, and its noise current
# is eight orders under the pumps'. With the third ring's lock point at ff_cold (code 24, 0.364 V)
# the operating point with both switches off failed even with 1 pS and converged with 10 pS, so the
# shunt grows tenfold at a time up to 100 pS (70 pA a node at most, under 2e-5 of the current at
# code 8), and the noise run keeps the shunt that converged.
PUMP_SHUNTS_OHMS = (1e12, 1e11, 1e10)
PUMP_OP_ITERATIONS = 1000
PUMP_SHUNT_AGREEMENT = 1e-4       # pump current of the two operating points, as a share


def pump_body(ctx, code, vctrl, state, levels=None, shunt_ohms=None):
    """Pumps and bias into a held vctrl, pump 1's switches as state sets them. Without levels every
    source ramps up from zero, for a transient that finds the operating point. With levels the
    sources are DC and the nodes start from those levels, because at ff_cold the operating point of
    the bias loop and both pumps does not converge from nothing."""
    vdd = ctx.vdd
    up, dn = PUMP_STATES[state]

    def source(level):
        return f"{level:.5f}" if levels else f"PWL(0 0 {RAMP:.3e} {level:.5f})"

    lines = [f"Vdd vdd 0 {source(vdd)}", "Vss vss 0 0"]

    # SWITCH INPUTS AND CODES
    # pump_logic's outputs are static here, so DC levels through 1 kOhm stand in for them. With
    # pump_logic in the deck the operating point does not converge at ff_cold.
    pins = {"up1": up, "dn1": dn, "up2": 0, "dn2": 0, "x2": 0}
    pins.update({f"code{k}": bit for k, bit in enumerate(loop.bits(code, 6))})
    for pin, level in pins.items():
        lines += [f"V{pin} {pin}_src 0 {source(level * vdd)}", f"R{pin} {pin}_src {pin} 1k"]

    # CELLS
    # Both pumps drive vctrl as in the core. Pump 2 is off in lock, and its off-state noise is
    # counted with pump 1's.
    codes = " ".join(f"code{k}" for k in range(6))
    lines += [f"Xcp1 up1 dn1 x2 {codes} pb0 pb1 pb2 pb3 vctrl vdd vss charge_pump",
              f"Xcp2 up2 dn2 vss {codes} pb0 pb1 pb2 pb3 vctrl vdd vss charge_pump",
              "Xbias pb0 pb1 pb2 pb3 vdd vss bias_gen"]

    # HELD VCTRL
    # Hsense turns the pump current into vctrl into a voltage of 1 V/A, which .noise can take as its output.
    lines += [f"Vhold hold 0 {source(vctrl)}", "Vsense vctrl hold 0", "Hsense sense 0 Vsense 1", "Rsense sense 0 1meg"]
    for net in ("pb0", "pb1", "pb2", "pb3", "up1", "dn1", "up2", "dn2"):
        lines.append(f"Cw_{net} {net} vss {{wire_cap}}")
    if levels:
        lines.append(f".option itl1={PUMP_OP_ITERATIONS}" + (f" rshunt={shunt_ohms:g}" if shunt_ohms else ""))
        lines.append(".nodeset " + " ".join(f"v({net})={level:.9f}" for net, level in levels.items()))
    else:
        lines.append(".option maxord=1")     # first order, against NaN in the start-up
    return "\n".join(lines + noise_input())


def read_levels(path, nodes):
    try:
        data = measure.load_wrdata(path)
    except ValueError as error:
        raise ngspice.SimulationError(str(error)) from None
    missing = [node for node in nodes if f"v({node})" not in data]
    if missing:
        raise ngspice.SimulationError(f"{path.name} has no v({missing[0]})")
    return {node: float(data[f"v({node})"][-1]) for node in nodes}


def pump_levels(ctx, code, vctrl, state):
    """Node levels of the pump deck at the end of its start-up transient, switches in state."""
    name = f"pump_start_{state}"
    body = pump_body(ctx, code, vctrl, state)
    nodes = [node for node in deck_nodes(ctx, body) if not node.endswith("_src")]
    vectors = " ".join(f"v({node})" for node in nodes)
    control = ["set wr_singlescale", "set wr_vecnames", f"save {vectors}",
               f"tran {START_STEP:.3e} {START:.3e} 0 {START_STEP:.3e}", f"wrdata {name}.dat {vectors}"]
    (ctx.workdir / f"{name}.dat").unlink(missing_ok=True)
    ngspice.run(ctx, name, body, "\n".join(control))
    return read_levels(ctx.workdir / f"{name}.dat", nodes)


def pump_shunted_levels(ctx, code, vctrl, state, levels, shunts_ohms=PUMP_SHUNTS_OHMS):
    """Operating point levels, pump current (A) and the shunt (Ohm) it converged with, started
    from levels. Each shunt of shunts_ohms is tried in turn, and the last failure is raised."""
    name = f"pump_op_{state}"
    vectors = " ".join(f"v({node})" for node in levels)
    control = ["set wr_singlescale", "set wr_vecnames", "op", "let pump_current = i(vsense)",
               "print pump_current", f"wrdata {name}.dat {vectors}"]
    if not shunts_ohms:
        raise ValueError("no shunt to try")
    for shunt in shunts_ohms:
        (ctx.workdir / f"{name}.dat").unlink(missing_ok=True)
        try:
            log = ngspice.run(ctx, name, pump_body(ctx, code, vctrl, state, levels, shunt), "\n".join(control))
        except ngspice.SimulationError as error:
            failure = error
            continue
        current = ngspice.measures(log, ["pump_current"])["pump_current"]
        return read_levels(ctx.workdir / f"{name}.dat", list(levels)), current, shunt
    raise failure


def pump_control(state):
    lines = noise_control("sense", "vnoise_in", PUMP_SWEEP, f"pump_{state}.txt", "noise1")
    lines += ["op", "let pump_current = i(vsense)", "print pump_current"]
    return "\n".join(lines)


def check_shunt(state, shunted_a, plain_a, floor_a=1e-7):
    """Fails unless the noise run's operating point gives the current of the first one, so that both
    stand at the same point."""
    if abs(plain_a - shunted_a) > PUMP_SHUNT_AGREEMENT * max(abs(shunted_a), floor_a):
        raise ngspice.SimulationError(f"pump {state}: {plain_a:.6e} A in the noise run against "
                                      f"{shunted_a:.6e} A in its operating point")


def pump_state_noise(ctx, code, vctrl, state):
    """Frequencies, current noise density (A^2/Hz) into vctrl and the DC current (A, out of vctrl
    positive) of one switch state, each state in its own decks from its own start-up levels."""
    levels, shunted, shunt = pump_shunted_levels(ctx, code, vctrl, state, pump_levels(ctx, code, vctrl, state))
    (ctx.workdir / f"pump_{state}.txt").unlink(missing_ok=True)
    log = ngspice.run(ctx, f"pump_noise_{state}", pump_body(ctx, code, vctrl, state, levels, shunt),
                      pump_control(state))
    current = ngspice.measures(log, ["pump_current"])["pump_current"]
    check_shunt(state, shunted, current)
    frequency, density = read_noise(ctx.workdir / f"pump_{state}.txt")
    return frequency, density, current


def averaged_pump_noise(both_on, both_off, on_share, one_on=None, one_share=0.0):
    """Pump current noise averaged over a comparison period.

    Both switches conduct only while the PFD reset pulse lasts, so the noise is cyclostationary,
    and we take its average: the both-on density weighted by the reset pulse's share of the period
    plus the both-off density for the rest. That is exact for the white part. Flicker is slow beside
    the 1.25 ns period, and the pulse train passes only the square of the share of it, so the
    figure is high there, which errs on the safe side. A static phase error keeps one switch on for
    one_share of the period longer, with the density one_on.
    """
    if not 0 < on_share < 1 or not 0 <= one_share < 1 - on_share:
        raise ValueError(f"shares {on_share} (both on) and {one_share} (one on) do not fit in a period")
    both_on, both_off = np.asarray(both_on, dtype=float), np.asarray(both_off, dtype=float)
    one_on = both_off if one_on is None else np.asarray(one_on, dtype=float)
    if not both_on.shape == both_off.shape == one_on.shape:
        raise ValueError("pump noise densities must be of equal length")
    if np.any(both_on <= 0) or np.any(both_off <= 0) or np.any(one_on <= 0):
        raise ValueError("pump noise densities must be positive")
    return on_share * both_on + one_share * one_on + (1 - on_share - one_share) * both_off


def pump_noise(ctx, code, vctrl, on_share, static_error_s=0.0):
    """Averaged current noise of the pumps into vctrl at the lock point, and the pump currents.
    static_error_s is the loop's static phase error, positive with V lagging, so UP stays on longer."""
    spectra, currents = {}, {}
    for state in PUMP_STATES:
        frequency, density, currents[state] = pump_state_noise(ctx, code, vctrl, state)
        spectra[state] = (frequency, density)
    up, down = currents["up_on"], -currents["dn_on"]
    if up <= 0 or down <= 0:
        raise ngspice.SimulationError(f"pump currents of the wrong sign: UP {up:.3e} A, DN {down:.3e} A")
    frequency = spectra["both_on"][0]
    if not all(sweep.shape == frequency.shape and np.allclose(frequency, sweep) for sweep, _ in spectra.values()):
        raise ngspice.SimulationError("pump noise sweeps differ")
    density = {state: values for state, (_, values) in spectra.items()}
    one_on = density["up_on"] if static_error_s > 0 else density["dn_on"]
    averaged = averaged_pump_noise(density["both_on"], density["both_off"], on_share, one_on,
                                   abs(static_error_s) / COMPARISON_S)
    return {"offsets_hz": frequency, "density": averaged, **density, "up_current_a": up, "dn_current_a": down}


# FILTER NOISE

def filter_body(ctx, vctrl):
    lines = [f"Vdd vdd 0 {ctx.vdd}", "Vss vss 0 0"]
    for pin in ("preset_en", "preset_sel0", "preset_sel1"):
        lines += [f"V{pin} {pin}_src 0 0", f"R{pin} {pin}_src {pin} 1k"]
    lines += ["Xfilter vctrl preset_en preset_sel0 preset_sel1 vdd vss loop_filter",
              "Xbias pb0 pb1 pb2 pb3 vdd vss bias_gen",
              # the pump output is left open, so vctrl is held at its lock voltage at DC alone
              f"Lhold vctrl hold {HOLD_HENRY:g}", f"Vhold hold 0 {vctrl:.5f}"]
    for net in ("pb0", "pb1", "pb2", "pb3", "vctrl"):
        lines.append(f"Cw_{net} {net} vss {{wire_cap}}")
    return "\n".join(lines + noise_input())


def filter_noise(ctx, vctrl):
    control = noise_control("vctrl", "vnoise_in", PUMP_SWEEP, "filter_noise.txt", "noise1")
    ngspice.run(ctx, "filter_noise", filter_body(ctx, vctrl), "\n".join(control))
    frequency, density = read_noise(ctx.workdir / "filter_noise.txt")
    return {"offsets_hz": frequency, "density": density}


def filter_expected(frequency_hz, r_ohm, cz_f, cp_f, temp_c):
    """4kTR of R seen at vctrl through Cz and Cp, for a check of the .noise run."""
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    kt = 1.380649e-23 * (temp_c + 273.15)
    return 4 * kt * r_ohm * np.abs(cz_f / (cz_f + cp_f + s * r_ohm * cz_f * cp_f)) ** 2


# CLOCK PATH

class Waveform:
    """A PWL source from (time, level) points."""

    def __init__(self, points):
        self.points = points

    def pwl(self):
        return "PWL(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in self.points) + ")"


def clock_wave(period, vdd, first, transition, stop, invert=False):
    """50% duty clock whose first edge at first rises, or falls when inverted."""
    level = 0 if invert else 1
    points = [(0.0, (1 - level) * vdd)]
    t = first
    while t < stop:
        points += [(t, (1 - level) * vdd), (t + transition, level * vdd)]
        level ^= 1
        t += period / 2
    return Waveform(points)


def reference_deck(vdd, code):
    """Reference chain and an identical V chain into four PFDs, pump_logic and pump 1, so the PFDs
    see no phase error and UP and DN of pump 1 overlap for the reset pulse alone."""
    sources = {"ref_src": clock_wave(1 / F_REF, vdd, 1e-9, 40e-12, REFERENCE_STOP)}
    lines = ["Vss vss 0 0", "Vref ref_src 0 {ref_src}",
             "Rref_r ref_src ref_in 100", "Rref_v ref_src ref_in_v 100",
             "Xrefbuf ref_in rclk rclkb clk_ref vdd vss ref_buffer",
             "Xrefbuf_v ref_in_v vclk vclkb clk_ref_v vdd vss ref_buffer",
             "Cclk_ref clk_ref vss 2f", "Cclk_ref_v clk_ref_v vss 2f",
             "Xqref rclk rclkb vss r0 r90 r180 r270 vdd vss quad_divider",
             "Xqfb vclk vclkb vss v0 v90 v180 v270 vdd vss quad_divider"]
    for phase in loop.PHASES:
        lines.append(f"Xpfd{phase} r{phase} v{phase} en up{phase} dn{phase} vdd vss pfd")
    codes = " ".join(f"code{k}" for k in range(6))
    lines += ["Ven en_src vss {vdd}", "Ren en_src en 1k",
              "Xlogic up0 up90 up180 up270 dn0 dn90 dn180 dn270 pump2_en up1 dn1 up2 dn2 overlap vdd vss pump_logic",
              f"Xcp1 up1 dn1 vss {codes} pb0 pb1 pb2 pb3 vctrl vdd vss charge_pump",
              # pump 2 stays off here, so its switch drivers are stood in for by their gate load
              "Cup2 up2 vss 0.5f", "Cdn2 dn2 vss 0.5f",
              "Xbias pb0 pb1 pb2 pb3 vdd vss bias_gen",
              "Vvctrl vctrl_src vss {vctrl}", "Rvctrl vctrl_src vctrl 100",
              "Vpump2_en pump2_en_src vss {vdd}", "Rpump2_en pump2_en_src pump2_en 1k"]
    for k, bit in enumerate(loop.bits(code, 6)):
        lines += [f"Vcode{k} code{k}_src vss {bit * vdd:.4f}", f"Rcode{k} code{k}_src code{k} 1k"]
    for net in ("r0", "r90", "r180", "r270", "v0", "v90", "v180", "v270", "rclk", "rclkb", "vclk", "vclkb",
                "up1", "dn1", "up2", "dn2", "pb0", "pb1", "pb2", "pb3", "overlap", "vctrl"):
        lines.append(f"Cw_{net} {net} vss {{wire_cap}}")
    return "\n".join(lines), sources


def feedback_deck(vdd):
    """A ring tap's buffered clock into the feedback divider at N = 12 with its quad_divider and PFD
    loads, and the complementary tap into out_buffer with the 40 fF clock tree."""
    period = 1 / RING_HZ
    sources = {"ck_src": clock_wave(period, vdd, 0.2e-9, 20e-12, FEEDBACK_STOP),
               "ckb_src": clock_wave(period, vdd, 0.2e-9, 20e-12, FEEDBACK_STOP, invert=True),
               "r0_src": clock_wave(2 / F_REF, vdd, 1.0e-9, 40e-12, FEEDBACK_STOP),
               "reset_src": Waveform([(0.0, vdd), (RELEASE, vdd), (RELEASE + 40e-12, 0.0)])}
    lines = ["Vss vss 0 0", "Vck ck_src 0 {ck_src}", "Vckb ckb_src 0 {ckb_src}",
             "Vr0 r0_src 0 {r0_src}", "Rr0 r0_src r0 1k", "Vreset reset_src 0 {reset_src}",
             "Rreset reset_src fb_reset 1k"]
    # two inverters behind 200 Ohm, as the ring's buffered tap
    for name in ("ck", "ckb"):
        lines += [f"R{name} {name}_src {name}_in 200",
                  f"Nm{name}p1 {name}_mid {name}_in vdd vdd pmos_lvt l=20n nfin=2",
                  f"Nm{name}n1 {name}_mid {name}_in vss vss nmos_lvt l=20n nfin=2",
                  f"Nm{name}p2 {name} {name}_mid vdd vdd pmos_lvt l=20n nfin=4",
                  f"Nm{name}n2 {name} {name}_mid vss vss nmos_lvt l=20n nfin=4",
                  f"Cw_{name}_mid {name}_mid vss {{wire_cap}}"]
    lines += ["Vn_sel0 n_sel0 vss 0", "Vn_sel1 n_sel1 vss {vdd}",
              "Xfbdiv ck n_sel0 n_sel1 fb_reset r0 clk_fb fbb qrst vdd vss feedback_divider",
              "Xqfb clk_fb fbb qrst v0 v90 v180 v270 vdd vss quad_divider",
              "Cfb_logic clk_fb vss 2f",
              "Xout ckb clk_out vdd vss out_buffer", "Cload clk_out vss 40f"]
    for phase in loop.PHASES:
        lines.append(f"Xpfd{phase} vss v{phase} vss up{phase} dn{phase} vdd vss pfd")
        lines += [f"Cup{phase} up{phase} vss 1f", f"Cdn{phase} dn{phase} vss 1f"]
    for net in ("ck", "ckb", "clk_fb", "fbb", "qrst", "v0", "v90", "v180", "v270", "clk_out"):
        lines.append(f"Cw_{net} {net} vss {{wire_cap}}")
    return "\n".join(lines), sources


# Chains of switching nodes on the way to a comparison or the output, each as a launch edge, an
# anchor edge and its (block, node, edge) steps. A chain is read on the first anchor edge after
# SETTLED, from the last launch edge before it, one node after another.
REFERENCE_CHAINS = [
    (("ref_in", "rise"), ("r0", "rise"), [
        ("ref_buffer", "xrefbuf.a", "fall"),
        ("ref_buffer", "xrefbuf.b", "rise"),
        ("ref_buffer", "xrefbuf.c", "fall"),
        ("ref_buffer", "rclk", "rise"),
        ("quad_divider", "r180", "fall"),
        ("quad_divider", "r0", "rise")]),
    (("r0", "rise"), ("up0", "rise"), [
        ("pfd", "xpfd0.y_up", "fall"),
        ("pfd", "up0", "rise")]),
    (("v0", "rise"), ("dn0", "rise"), [
        ("pfd", "xpfd0.y_dn", "fall"),
        ("pfd", "dn0", "rise")]),
]
FEEDBACK_CHAINS = [
    (("xfbdiv.a", "rise"), ("clk_fb", "rise"), [
        ("feedback_divider", "xfbdiv.tb", "fall"),
        ("feedback_divider", "clk_fb", "rise")]),
    (("ckb", "rise"), ("clk_out", "rise"), [
        ("out_buffer", "xout.x1", "fall"),
        ("out_buffer", "xout.x2", "rise"),
        ("out_buffer", "xout.x3", "fall"),
        ("out_buffer", "clk_out", "rise")]),
]


def fill(text, values):
    for name, value in values.items():
        text = text.replace("{" + name + "}", value)
    return text


def deck_nodes(ctx, text):
    """Every node of the deck's instances and top nets, as ngspice names them."""
    netlist = re.sub(r"\n\+", " ", ctx.netlist.read_text())
    nodes = set()
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "Xx":
            ports, inner = loop.subckt_nodes(netlist, fields[-1])
            nodes.update(f"{fields[0].lower()}.{node}" for node in inner if node not in ports)
            nodes.update(fields[1:-1])
        elif fields[0][0] in "NnRrCcVvL":
            nodes.update(fields[1:5] if fields[0][0] in "Nn" else fields[1:3])
    return sorted(node for node in nodes if node not in ("0", "vss", "gnd") and not node.startswith("{"))


def clock_transient(ctx, name, text, sources, stop, extra_values, step):
    values = {key: source.pwl() for key, source in sources.items()}
    values.update({"vdd": f"{ctx.vdd:.4f}", "vctrl": f"{extra_values.get('vctrl', 0.0):.5f}"})
    body = fill(text, values)
    body = f"Vdd vdd 0 PWL(0 0 200p {ctx.vdd:.4f})\n" + body
    nodes = deck_nodes(ctx, body)
    vectors = " ".join(f"v({node})" for node in nodes)
    control = ["set wr_singlescale", "set wr_vecnames", f"save {vectors}",
               f"tran {step:.2e} {stop:.4e} 0 {step:.2e}", f"wrdata {name}.dat {vectors}"]
    (ctx.workdir / f"{name}.dat").unlink(missing_ok=True)
    ngspice.run(ctx, name, body, "\n".join(control))
    try:
        return measure.load_wrdata(ctx.workdir / f"{name}.dat"), nodes
    except ValueError as error:
        raise ngspice.SimulationError(str(error)) from None


def edges(data, node, edge, vdd):
    return measure.crossings(data["time"], data[f"v({node})"], vdd / 2, edge)


def chain_instants(data, chain, vdd, settled=SETTLED, within=1.5e-9):
    """Crossing time of each node of a chain on one pass of an edge through it."""
    launch, anchor, nodes = chain
    anchors = edges(data, *anchor, vdd)
    anchors = anchors[anchors > settled]
    if anchors.size == 0:
        raise ngspice.SimulationError(f"no {anchor[1]} edge of {anchor[0]} after {settled * 1e9:.2f} ns")
    launches = edges(data, *launch, vdd)
    launches = launches[(launches <= anchors[0]) & (launches > anchors[0] - within)]
    if launches.size == 0:
        raise ngspice.SimulationError(f"no {launch[1]} edge of {launch[0]} within {within * 1e9:.1f} ns "
                                      f"before {anchor[0]}")
    previous = launches[-1]
    instants = []
    for _, node, edge in nodes:
        found = edges(data, node, edge, vdd)
        found = found[(found >= previous) & (found <= anchors[0] + 1e-15)]
        if found.size == 0:
            raise ngspice.SimulationError(f"no {edge} edge of {node} between {launch[0]} and {anchor[0]}")
        previous = float(found[0])
        instants.append(previous)
    return instants


def slew_at(data, node, at):
    """dV/dt at a crossing, from the samples on either side."""
    time, wave = data["time"], data[f"v({node})"]
    index = int(np.clip(np.searchsorted(time, at), 1, time.size - 1))
    return abs(float((wave[index] - wave[index - 1]) / (time[index] - time[index - 1])))


def subckt_bodies(netlist):
    """Ports and device lines of every subcircuit of a netlist."""
    cells = {}
    name = None
    for line in re.sub(r"\n\+", " ", netlist).splitlines():
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            name, ports, body = fields[1], fields[2:], []
        elif fields[0].lower() == ".ends":
            cells[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(fields)
    return cells


def flatten(text, netlist):
    """Devices of a deck with its instances expanded, as (kind, nets, rest): transistors with
    drain, gate, source and bulk, R and C with their two nets. Sources are left out."""
    cells = subckt_bodies(netlist)
    devices = []
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0][0].upper()
        if head == "X":
            instance = fields[0].lower()
            ports, body = cells[fields[-1]]
            mapping = dict(zip(ports, fields[1:-1]))
            for device in body:
                count = 4 if device[0][0].upper() == "N" else 2
                nets = [mapping.get(net, f"{instance}.{net}") for net in device[1:1 + count]]
                devices.append((device[0][0].upper(), nets, device[1 + count:]))
        elif head == "N":
            devices.append(("N", fields[1:5], fields[5:]))
        elif head in "RC":
            devices.append((head, fields[1:3], fields[3:]))
    return devices


RAILS = {"vdd", "vss", "0"}


def stage(devices, node):
    """The channel-connected stage that drives node: its nets and its devices, with every device
    whose gate it drives as load."""
    nets = {node}
    grown = True
    while grown:
        grown = False
        for kind, terminals, _ in devices:
            # a resistor ends the stage, so its far net is held like a gate input
            channel = [terminals[0], terminals[2]] if kind == "N" else []
            if any(net in nets for net in channel):
                for net in channel:
                    if net not in nets and net not in RAILS:
                        nets.add(net)
                        grown = True
    chosen = [device for device in devices
              if (device[0] == "N" and (device[1][0] in nets or device[1][2] in nets or device[1][1] in nets))
              or (device[0] in "RC" and any(net in nets for net in device[1]))]
    return nets, chosen


def deck_net(net):
    return "0" if net in ("0", "vss") else net.replace(".", "_")


def stage_body(ctx, devices, node, level_at):
    """One switching node at its mid-transition point. The stage that drives it and the gates it
    drives are kept. Every other net they touch is held at its level at that instant in the
    transient, which also grounds the stage's inputs for AC, so .noise sees this stage's devices
    alone. The node itself is held at VDD/2 through an inductor that is open at the offsets read."""
    nets, chosen = stage(devices, node)
    lines = []
    held = set()
    for index, (kind, terminals, rest) in enumerate(chosen):
        lines.append(f"{kind}stage{index} " + " ".join(deck_net(net) for net in terminals) + " " + " ".join(rest))
        held.update(net for net in terminals if net not in nets and net not in ("0", "vss"))
    for net in sorted(held):
        level = ctx.vdd if net == "vdd" else level_at(net)
        lines.append(f"Vheld_{deck_net(net)} {deck_net(net)} 0 {level:.5f}")
    lines += [f"Lhold {deck_net(node)} node_hold {HOLD_HENRY:g}", f"Vnode_hold node_hold 0 {ctx.vdd / 2:.5f}"]
    inner = sorted(nets - {node})
    if inner:
        lines.append(".nodeset " + " ".join(f"v({deck_net(net)})={level_at(net):.5f}" for net in inner))
    return "\n".join(lines + noise_input())


def node_jitter(ctx, name, devices, data, at, node):
    """rms noise voltage at a switching node over NODE_SWEEP, from .noise at its mid-transition point."""
    def level_at(net):
        key = f"v({net})"
        if key not in data:
            raise ngspice.SimulationError(f"the transient did not save {net}")
        return float(np.interp(at, data["time"], data[key]))

    body = stage_body(ctx, devices, node, level_at)
    control = noise_control(deck_net(node), "vnoise_in", NODE_SWEEP, f"{name}.txt", "noise1")
    ngspice.run(ctx, name, body, "\n".join(control))
    frequency, density = read_noise(ctx.workdir / f"{name}.txt")
    return math.sqrt(integrate(frequency, density))


def reset_share(data, vdd, start, stop):
    """Mean time UP and DN of pump 1 are both high, as a share of a comparison period."""
    time = data["time"]
    both = np.minimum(data["v(up1)"], data["v(dn1)"])
    rises = measure.crossings(time, both, vdd / 2, "rise")
    falls = measure.crossings(time, both, vdd / 2, "fall")
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size == 0:
        raise ValueError("UP and DN of pump 1 never overlap, so the reset pulse was not seen")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise ValueError(f"the overlap from {rise * 1e9:.3f} ns does not end")
        widths.append(later[0] - rise)
    comparisons = round((stop - start) / COMPARISON_S)
    if len(widths) != comparisons:
        raise ValueError(f"{len(widths)} overlaps in {comparisons} comparisons")
    return float(np.mean(widths) / COMPARISON_S)


def clock_path(ctx, code, vctrl):
    """Per-edge jitter of each clock path node and the reset pulse's share of a comparison."""
    vdd = ctx.vdd
    rows = []
    runs = [("reference", reference_deck(vdd, code), REFERENCE_STOP, REFERENCE_CHAINS, {"vctrl": vctrl},
             REFERENCE_STEP, SETTLED),
            ("feedback", feedback_deck(vdd), FEEDBACK_STOP, FEEDBACK_CHAINS, {}, FEEDBACK_STEP, FEEDBACK_SETTLED)]
    share = None
    for name, (text, sources), stop, chains, extra, step, settled in runs:
        data, _ = clock_transient(ctx, f"clock_{name}", text, sources, stop, extra, step)
        devices = flatten(text, ctx.netlist.read_text())
        if name == "reference":
            share = reset_share(data, vdd, SETTLED, SETTLED + 4 * COMPARISON_S)
        for chain in chains:
            for at, (block, node, edge) in zip(chain_instants(data, chain, vdd, settled), chain[2]):
                deck = f"node_{name}{len(rows)}"
                sigma_v = node_jitter(ctx, deck, devices, data, at, node)
                slew = slew_at(data, node, at)
                rows.append({"block": block, "node": node, "edge": edge, "at_s": at, "sigma_v": sigma_v,
                             "slew_v_per_s": slew, "sigma_s": sigma_v / slew, "deck": deck})
    return rows, share


def clock_sources(rows):
    """Reference-side and output jitter sources from the per-node rows.

    Every comparison takes one edge through the reference buffer, the reference quad_divider and
    the R half of a PFD, and one through the feedback toggle, the feedback quad_divider and the V
    half. The feedback quad_divider is the reference one's copy, so its figure is used twice.
    Independent errors add as variances, and each comparison's error is taken as white at the
    comparison rate. out_buffer's error is white at the output's rising edges.
    """
    variance = {}
    for row in rows:
        variance[row["block"]] = variance.get(row["block"], 0.0) + row["sigma_s"] ** 2
    for block in ("ref_buffer", "quad_divider", "pfd", "feedback_divider", "out_buffer"):
        if block not in variance:
            raise ValueError(f"no switching node of {block}")
    per_block = {block: math.sqrt(value) for block, value in variance.items()}
    per_block["quad_divider"] *= math.sqrt(2)
    reference = {}
    for block in ("ref_buffer", "quad_divider", "pfd", "feedback_divider"):
        offsets, density = white_jitter(per_block[block], 1 / COMPARISON_S)
        reference[block] = {"kind": "reference_time", "offsets_hz": offsets, "density": density}
    offsets, density = white_jitter(per_block["out_buffer"], RING_HZ)
    reference["out_buffer"] = {"kind": "output_time", "offsets_hz": offsets, "density": density}
    return reference, per_block


# BENCH

def noise_sources(ctx, code, vctrl, static_error_s=0.0):
    """Every source but the ring, with the figures they come from."""
    rows, share = clock_path(ctx, code, vctrl)
    pumps = pump_noise(ctx, code, vctrl, share, static_error_s)
    resistor = filter_noise(ctx, vctrl)
    sources, per_block = clock_sources(rows)
    sources["pumps"] = {"kind": "pump_current", "offsets_hz": pumps["offsets_hz"], "density": pumps["density"]}
    sources["filter_r"] = {"kind": "control_voltage", "offsets_hz": resistor["offsets_hz"],
                           "density": resistor["density"]}
    details = {"reset_share": share, "clock_rows": rows, "clock_jitter_fs": {k: v * 1e15 for k, v in per_block.items()},
               "pump_up_current_a": pumps["up_current_a"], "pump_dn_current_a": pumps["dn_current_a"],
               "pump_both_on_a2_hz": pumps["both_on"], "pump_both_off_a2_hz": pumps["both_off"],
               "pump_up_on_a2_hz": pumps["up_on"], "pump_dn_on_a2_hz": pumps["dn_on"],
               "static_error_s": static_error_s}
    return sources, details


def bench_loop(ctx, kvco, icp):
    resistance, cz, cp = loop.filter_values(ctx.netlist.read_text())
    return loop_values(2 * icp / (2 * math.pi), kvco, loop.N, resistance * ctx.param("res_scale"),
                       cz * ctx.param("cap_scale"), cp * ctx.param("cap_scale"))


def ring_source(data):
    """Source entry of the free-running ring from a result holding offsets_hz and l_dbc_hz."""
    for key in ("offsets_hz", "l_dbc_hz"):
        if key not in data:
            raise ValueError(f"ring phase noise has no {key}")
    return {"kind": "ring", "offsets_hz": data["offsets_hz"], "density": data["l_dbc_hz"]}


def ring_file(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no ring phase noise file {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not valid JSON ({error})") from None
    ring_source(data)
    return data


def plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, list):
        return [plain(item) for item in value]
    return value


def estimate(ctx, vctrl, kvco, code, ring=None, static_error_s=0.0, pulse_ratio=1.0):
    """Noise estimate at one lock point: every source's .noise, the loop and jitter_estimate's result.

    ring is the free-running ring's result (offsets_hz, l_dbc_hz); without it the total leaves the
    ring out and ring_included says so. static_error_s is the loop's static phase error, positive
    with V lagging, which keeps one pump on for longer. code is the trimmed pump code, and
    pulse_ratio the pumps' charge in pulses over their DC current at that code, which sets the
    loop's detector gain.
    """
    if not 0 < pulse_ratio <= 1.5:
        raise ValueError(f"pulse ratio {pulse_ratio!r} is not a pump gain")
    began = clock.monotonic()
    sources, details = noise_sources(ctx, code, vctrl, static_error_s)
    icp = 0.5 * (details["pump_up_current_a"] + details["pump_dn_current_a"]) * pulse_ratio
    values = bench_loop(ctx, kvco, icp)

    # R alone at the bottom of the band, so a value read wrong from the netlist shows
    resistor = sources["filter_r"]
    expected = filter_expected(BAND[0], values["r_ohm"], values["cz_f"], values["cp_f"], float(ctx.corner["temp"]))
    details["filter_to_4ktr"] = float(on_grid(resistor["offsets_hz"], resistor["density"], BAND[0]) / expected)

    if ring is not None:
        sources["ring"] = ring_source(ring)
    result = jitter_estimate(sources, values)
    bandwidth = linear.crossover_hz(values["detector_gain_a_per_rad"], kvco, loop.N, values["r_ohm"],
                                    values["cz_f"], values["cp_f"])
    return {"corner": ctx.name, "vctrl_v": vctrl, "kvco_hz_per_v": kvco, "pump_code": code,
            "pump_current_a": icp, "bandwidth_hz": bandwidth, "loop": values, "ring_included": ring is not None,
            "noise_run_s": clock.monotonic() - began, **details, **result}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ring", help="free-running ring L(f), JSON with offsets_hz and l_dbc_hz")
    parser.add_argument("--vctrl", type=float, help="lock voltage (default: the loop bench's ring fit)")
    parser.add_argument("--kvco", type=float, help="ring gain about the lock point, Hz/V (with --vctrl)")
    parser.add_argument("--code", type=int, help="trimmed pump code (with --vctrl)")
    parser.add_argument("--spe-ps", type=float, default=0.0, help="static phase error, positive with V lagging")
    parser.add_argument("--pulse-ratio", type=float, default=1.0,
                        help="pump charge in pulses over the DC current (the model bench's fit; 1 takes the DC current)")
    args, rest = parser.parse_known_args(argv)
    ctx = ngspice.from_environment(CELLS, __file__, rest + ["--corner", args.corner])

    if args.vctrl is None or args.kvco is None or args.code is None:
        band, volts, freqs, vctrl, kvco = loop.ring_fit(ctx)
        code = loop.pump_code(volts, freqs, ctx.vdd)
        print(f"band = {band}")
    else:
        vctrl, kvco, code = args.vctrl, args.kvco, args.code
    ring = ring_file(args.ring) if args.ring else None
    report = estimate(ctx, vctrl, kvco, code, ring, args.spe_ps * 1e-12, args.pulse_ratio)
    (ctx.workdir / "loop_noise.json").write_text(json.dumps(plain(report), indent=1) + "\n")

    print(f"vctrl = {vctrl:.5f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"pump_code = {report['pump_code']}")
    print(f"pump_current_ua = {report['pump_current_a'] * 1e6:.4f}")
    print(f"bandwidth_mhz = {report['bandwidth_hz'] / 1e6:.4f}")
    print(f"reset_share = {report['reset_share']:.5f}")
    print(f"filter_to_4ktr = {report['filter_to_4ktr']:.4f}")
    for block, value in report["clock_jitter_fs"].items():
        print(f"edge_{block}_fs = {value:.3f}")
    for name, value in report["by_source_ps"].items():
        print(f"rj_{name}_ps = {value:.5f}")
    print(f"noise_run_s = {report['noise_run_s']:.1f}")
    if not report["ring_included"]:
        print("no ring phase noise given, so no rj_ps", file=sys.stderr)
        return 1
    print(f"rj_ps = {report['rj_ps']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"loop_noise failed: {error}", file=sys.stderr)
        sys.exit(1)
