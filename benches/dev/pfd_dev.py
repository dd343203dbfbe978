"""Development figures of pfd and pump_logic: reset delay, skew, linearity, enables and the overlap threshold."""

import sys

import numpy as np

from benches import ngspice

CELLS = ["pfd", "pump_logic", "charge_pump", "bias_gen"]

PERIOD = 5e-9                # 200 MHz quadrature clocks
QUARTER = PERIOD / 4
EDGE = 20e-12
START = 1e-9
OFFSETS = (0, 0, 5e-12, -5e-12, 20e-12, -20e-12, 100e-12, -100e-12)   # V after R, one per period
ENABLE_LAG = 1.5e-9          # V after R in the enable run, past a quarter period so pump 2 acts
OVERLAPS = np.arange(300e-12, 1201e-12, 50e-12)
OVERLAP_SPACING = 3e-9


def pwl(edges, vdd, stop):
    """PWL text for a clock given (rise, fall) times of its 50% points."""
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    points.append((stop, 0.0))
    return "PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def quadrature(phase, offsets, vdd, stop, lag=0.0):
    r_edges, v_edges = [], []
    for n, offset in enumerate(offsets):
        rise = START + n * PERIOD + phase * QUARTER
        r_edges.append((rise, rise + PERIOD / 2))
        v_edges.append((rise + lag + offset, rise + lag + offset + PERIOD / 2))
    return pwl(r_edges, vdd, stop), pwl(v_edges, vdd, stop)


def source(name, node, text, ohms=100):
    return f"V{name} {name}_src 0 {text}\nR{name} {name}_src {node} {ohms}\n"


def loads():
    """Both pumps at code 33 into a held output, with the real bias."""
    return "\n".join([
        "Vcode_high code_high_src 0 {vdd}", "Rcode_high code_high_src code_high 1k",
        "Vcode_low code_low_src 0 0", "Rcode_low code_low_src code_low 1k",
        "Xpump1 up1 dn1 code_low code_high code_low code_low code_low code_low code_high"
        " pb0 pb1 pb2 pb3 out vdd 0 charge_pump",
        "Xpump2 up2 dn2 code_low code_high code_low code_low code_low code_low code_high"
        " pb0 pb1 pb2 pb3 out vdd 0 charge_pump",
        "Xbias pb0 pb1 pb2 pb3 vdd 0 bias_gen",
        "Vout out_src 0 {vdd/2}", "Rout out_src out 100",
        "Coverlap overlap 0 2f",
        "Cw_up1 up1 0 {wire_cap}", "Cw_dn1 dn1 0 {wire_cap}",
        "Cw_up2 up2 0 {wire_cap}", "Cw_dn2 dn2 0 {wire_cap}"]) + "\n"


def detector(vdd, stop, enables, pump2_en, offsets, lag=0.0):
    text = [".options method=trap", "Vsupply vdd 0 PWL(0 0 200p {vdd})"]
    for k, phase in enumerate((0, 90, 180, 270)):
        r_text, v_text = quadrature(k, offsets, vdd, stop, lag)
        text.append(source(f"r{phase}", f"r{phase}", r_text) + source(f"v{phase}", f"v{phase}", v_text))
        text.append(source(f"en{phase}", f"en{phase}", enables[k], 1000))
        text.append(f"Xpfd{phase} r{phase} v{phase} en{phase} up{phase} dn{phase} vdd 0 pfd")
        text.append(f"Cw_up{phase} up{phase} 0 {{wire_cap}}\nCw_dn{phase} dn{phase} 0 {{wire_cap}}")
    text.append(source("pump2_en", "pump2_en", pump2_en, 1000))
    text.append("Xlogic up0 up90 up180 up270 dn0 dn90 dn180 dn270 pump2_en up1 dn1 up2 dn2 overlap vdd 0 pump_logic")
    return "\n".join(text) + "\n" + loads()


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    slope = (wave[index + 1] - wave[index]) / (time[index + 1] - time[index])
    return time[index] + (level - wave[index]) / slope


def pulses(time, wave, level):
    """(start, width) of every complete pulse above level."""
    falls = crossings(time, wave, level, False)
    result = []
    for rise in crossings(time, wave, level, True):
        later = falls[falls > rise]
        if len(later):
            result.append((rise, later[0] - rise))
    return result


def simulate(ctx, name, body, stop, signals):
    wave_file = f"{name}.txt"
    control = f"tran 0.5p {stop:.4g} 0 2p\nwrdata {wave_file} " + " ".join(f"v({s})" for s in signals) + "\n"
    ngspice.run(ctx, name, body, control)
    path = ctx.workdir / wave_file
    if not path.exists():
        raise ngspice.SimulationError(f"no waveform file {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(signals) or data[-1, 0] < 0.99 * stop:
        raise ngspice.SimulationError(f"waveform file {path} is incomplete")
    return data[:, 0], {s: data[:, 2 * k + 1] for k, s in enumerate(signals)}


def in_period(items, n):
    low = START + n * PERIOD - PERIOD / 8
    return [item for item in items if low <= item[0] < low + PERIOD / 2]


def phase_sweep(ctx):
    """Reset delay, up/dn skew and pulse-width linearity of PFD0 over OFFSETS."""
    vdd = ctx.vdd
    stop = START + len(OFFSETS) * PERIOD
    body = detector(vdd, stop, ["{vdd}"] * 4, "{vdd}", OFFSETS)
    signals = ["r0", "v0", "up0", "dn0"]
    time, waves = simulate(ctx, "pfd_dev_sweep", body, stop, signals)
    half = vdd / 2
    r_rise = crossings(time, waves["r0"], half, True)
    v_rise = crossings(time, waves["v0"], half, True)
    up, dn = pulses(time, waves["up0"], half), pulses(time, waves["dn0"], half)
    widths, skews, errors, peaks = [], [], [], []
    for n, offset in enumerate(OFFSETS):
        up_n, dn_n = in_period(up, n), in_period(dn, n)
        if len(up_n) != 1 or len(dn_n) != 1:
            raise ngspice.SimulationError(f"period {n}: {len(up_n)} up and {len(dn_n)} dn pulses")
        r_n = r_rise[np.argmin(abs(r_rise - up_n[0][0]))]
        v_n = v_rise[np.argmin(abs(v_rise - dn_n[0][0]))]
        if offset == 0:
            widths += [up_n[0][1], dn_n[0][1]]
            skews.append((up_n[0][0] - r_n) - (dn_n[0][0] - v_n))
            window = (time > r_n) & (time < r_n + 200e-12)
            peaks.append(min(waves["up0"][window].max(), waves["dn0"][window].max()) / vdd)
        errors.append(abs((up_n[0][1] - dn_n[0][1]) - offset))
    return {"reset_delay_ps": np.mean(widths) * 1e12,
            "updn_skew_ps": np.mean(skews) * 1e12,
            "linearity_error_ps": max(errors) * 1e12,
            "zero_offset_peak": min(peaks)}


def enable_run(ctx):
    """Enable and pump2_en taken in and out with V 1.5 ns after R."""
    vdd = ctx.vdd
    periods = 6
    stop = START + periods * PERIOD
    # en rises early in R0's high time of period 1 and falls early in that of period 4,
    # away from every clock edge, and pump2_en is dropped for period 3
    en_on = START + 1 * PERIOD + PERIOD / 8
    en_off = START + 4 * PERIOD + PERIOD / 8
    enable = f"PWL(0 0 {en_on:.4e} 0 {en_on + 30e-12:.4e} {{vdd}} {en_off:.4e} {{vdd}} {en_off + 30e-12:.4e} 0)"
    p2_off = START + 3 * PERIOD - PERIOD / 8
    p2_on = START + 4 * PERIOD - PERIOD / 8
    pump2 = (f"PWL(0 {{vdd}} {p2_off:.4e} {{vdd}} {p2_off + 30e-12:.4e} 0 "
             f"{p2_on:.4e} 0 {p2_on + 30e-12:.4e} {{vdd}})")
    body = detector(vdd, stop, [enable] * 4, pump2, [0.0] * periods, ENABLE_LAG)
    signals = ["r0", "up0", "dn0", "up1", "dn1", "up2", "dn2"]
    time, waves = simulate(ctx, "pfd_dev_enable", body, stop, signals)
    half = vdd / 2
    up0 = pulses(time, waves["up0"], half)
    r_fall = crossings(time, waves["r0"], half, False)
    first_armed = r_fall[r_fall > en_on][0]
    last_armed = r_fall[r_fall > en_off][0]
    ok = True

    # nothing before the first retiming edge, nor once every PFD has met its own
    outputs = ["up0", "dn0", "up1", "dn1", "up2", "dn2"]
    quiet = (time > 0.5e-9) & ((time < first_armed) | (time > en_off + PERIOD + 50e-12))
    ok &= all(waves[s][quiet].max() < 0.2 * vdd for s in outputs)

    # every up0 pulse inside the enabled window is a whole comparison
    whole = [width for start, width in up0 if first_armed < start < last_armed]
    ok &= len(whole) == 3 and all(abs(width - ENABLE_LAG) < 60e-12 for width in whole)

    # pump 2 follows pump2_en: its pulses span the overlap of adjacent up pulses
    up2 = pulses(time, waves["up2"], half)
    gated = [w for s, w in up2 if p2_off + 100e-12 < s < p2_on]
    active = [w for s, w in up2 if first_armed < s < p2_off or p2_on + 100e-12 < s < last_armed]
    ok &= not gated and len(active) >= 4
    ok &= all(abs(w - (ENABLE_LAG - QUARTER)) < 60e-12 for w in active)
    return {"enable_ok": int(ok)}


def overlap_run(ctx):
    """Shortest up1/dn1 overlap that raises the flag, and the flag's narrowest pulse."""
    vdd = ctx.vdd
    stop = START + len(OVERLAPS) * OVERLAP_SPACING
    up_edges, dn_edges = [], []
    for n, width in enumerate(OVERLAPS):
        start = START + n * OVERLAP_SPACING
        up_edges.append((start, start + width + 200e-12))
        dn_edges.append((start + 200e-12, start + 200e-12 + width))
    text = [".options method=trap", "Vsupply vdd 0 PWL(0 0 200p {vdd})",
            source("up0", "up0", pwl(up_edges, vdd, stop)), source("dn0", "dn0", pwl(dn_edges, vdd, stop)),
            source("pump2_en", "pump2_en", "{vdd}", 1000),
            "Xlogic up0 0 0 0 dn0 0 0 0 pump2_en up1 dn1 up2 dn2 overlap vdd 0 pump_logic"]
    body = "\n".join(text) + "\n" + loads()
    signals = ["up1", "dn1", "overlap"]
    time, waves = simulate(ctx, "pfd_dev_overlap", body, stop, signals)
    half = vdd / 2
    both = (waves["up1"] > half) & (waves["dn1"] > half)
    starts = crossings(time, both.astype(float), 0.5, True)
    ends = crossings(time, both.astype(float), 0.5, False)
    flags = pulses(time, waves["overlap"], half)
    flagged = []
    for start in starts:
        end = ends[ends > start][0]
        hit = [width for rise, width in flags if start < rise < start + OVERLAP_SPACING * 0.9]
        flagged.append((end - start, hit[0] if hit else None))
    if len(flagged) != len(OVERLAPS):
        raise ngspice.SimulationError(f"overlap run gave {len(flagged)} overlaps, expected {len(OVERLAPS)}")
    hits = [k for k, (_, width) in enumerate(flagged) if width is not None]
    if not hits or hits[0] == 0 or hits != list(range(hits[0], len(flagged))):
        raise ngspice.SimulationError(f"flag does not switch once over the overlap sweep: {flagged}")
    threshold = (flagged[hits[0] - 1][0] + flagged[hits[0]][0]) / 2
    return {"overlap_threshold_ps": threshold * 1e12,
            "overlap_min_pulse_ps": min(flagged[k][1] for k in hits) * 1e12}


def main():
    ctx = ngspice.from_environment(CELLS, __file__)
    figures = {}
    figures.update(phase_sweep(ctx))
    figures.update(enable_run(ctx))
    figures.update(overlap_run(ctx))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ngspice.SimulationError as error:
        print(f"pfd_dev: {error}", file=sys.stderr)
        sys.exit(1)
