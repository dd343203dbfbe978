import sys

import numpy as np

from benches import ngspice
from benches.clock_path import (REF_PERIOD, ck_driver, crossings, dc_pin, header_lines, load_table,
                                 pfd_loads, ref_chain, tran_control, window)

CELLS = ["ref_buffer", "quad_divider", "feedback_divider", "out_buffer", "pfd"]

N_SELECT = {8: (0, 0), 10: (1, 0), 12: (0, 1)}
F_REQUIRED = 11e9
F_SEARCH = (14e9, 17e9, 20e9)


# WAVEFORM HELPERS

def need(times, count, what):
    if len(times) < count:
        raise ngspice.SimulationError(f"{what}: {len(times)} edges, expected at least {count}")
    return times


def duty_error(time, wave, level, start, stop, period):
    """Mean high time less half the period, in seconds."""
    rises = need(window(crossings(time, wave, level, True), start, stop), 3, "duty rises")
    falls = crossings(time, wave, level, False)
    highs = []
    for rise in rises[:-1]:
        later = falls[falls > rise]
        if len(later) and later[0] < rise + period:
            highs.append(later[0] - rise)
    need(highs, 2, "duty falls")
    return float(np.mean(highs) - period / 2)


def pair_skew(time, true_wave, comp_wave, level, start, stop):
    """Largest mean offset between an edge of true_wave and the opposite edge of comp_wave."""
    worst = 0.0
    for rising in (True, False):
        edges = need(window(crossings(time, true_wave, level, rising), start, stop), 2, "skew edges")
        other = crossings(time, comp_wave, level, not rising)
        offsets = []
        for edge in edges:
            nearest = other[np.argmin(np.abs(other - edge))]
            offsets.append(nearest - edge)
        worst = max(worst, abs(float(np.mean(offsets))), key=abs)
    return worst


def quad_spacings(time, phases, level, start, stop, spacing):
    """Mean spacing of rising edges 0-90, 90-180, 180-270, 270-0 less the nominal."""
    edges = [crossings(time, wave, level, True) for wave in phases]
    first = need(window(edges[0], start, stop), 2, "quadrature edges")
    result = []
    for k in range(4):
        here, there = edges[k], edges[(k + 1) % 4]
        gaps = []
        for edge in window(here, first[0], first[-1]):
            later = there[there > edge]
            if len(later):
                gaps.append(later[0] - edge)
        need(gaps, 1, "quadrature gaps")
        result.append(float(np.mean(gaps) - spacing))
    return result


def quad_sequence_ok(time, q0, q90, level, start, stop):
    """True when (q0, q90) steps through 00, 10, 11, 01 in that order."""
    order = {(0, 0): 0, (1, 0): 1, (1, 1): 2, (0, 1): 3}
    mask = (time >= start) & (time <= stop)
    states = [(int(a > level), int(b > level)) for a, b in zip(q0[mask], q90[mask])]
    codes = [order[s] for i, s in enumerate(states) if i == 0 or s != states[i - 1]]
    if len(codes) < 8:
        return False
    return all((b - a) % 4 == 1 for a, b in zip(codes, codes[1:]))


# RUNS

def run_release(ctx, n, ck_delay):
    """Reference path, feedback divider at N x 400 MHz and the feedback quad_divider, released on r0."""
    vdd = ctx.vdd
    freq = n / REF_PERIOD
    sel0, sel1 = N_SELECT[n]
    release = 4 * REF_PERIOD + REF_PERIOD / 2   # a clk_ref falling edge
    stop = release + 5 * REF_PERIOD + 0.5e-9
    body = header_lines() + ref_chain(vdd) + pfd_loads() + ck_driver("ck", freq, vdd, ck_delay)
    body += dc_pin("n_sel0", sel0, vdd) + dc_pin("n_sel1", sel1, vdd)
    body += f"""
Vrst rst_src 0 PWL(0 {vdd} {release} {vdd} {release + 40e-12} 0)
Rrst rst_src fb_reset 1k
Xfbdiv ck n_sel0 n_sel1 fb_reset r0 fb fbb qrst vdd 0 feedback_divider
Cclk_fb fb 0 1f
Xqfb fb fbb qrst v0 v90 v180 v270 vdd 0 quad_divider
"""
    names = ["rclk", "rclkb", "r0", "r90", "r180", "r270", "ck", "fb", "fbb", "qrst",
             "v0", "v90", "v180", "v270"]
    name = f"release_n{n}"
    ngspice.run(ctx, name, body, tran_control(stop, names, f"{name}.txt"))
    table = load_table(ctx.workdir / f"{name}.txt", names)
    return table, release, stop


def run_ratio(ctx, freq):
    """Three feedback dividers, N = 8, 10 and 12, from one clock after a short reset."""
    vdd = ctx.vdd
    release = 1.5e-9
    slowest = 12 / freq
    stop = release + 1.8e-9 + 6 * slowest
    body = header_lines()
    # r0 runs at 1 GHz here only to retime the release sooner
    body += f"""
Vr0 r0_src 0 PULSE(0 {vdd} 0.3n 30p 30p 470p 1n)
Rr0 r0_src r0 200
Vrst rst_src 0 PWL(0 {vdd} {release} {vdd} {release + 40e-12} 0)
Rrst rst_src fb_reset 1k
"""
    names = []
    for n, (sel0, sel1) in N_SELECT.items():
        body += ck_driver(f"ck{n}", freq, vdd)
        body += dc_pin(f"sa{n}", sel0, vdd) + dc_pin(f"sb{n}", sel1, vdd)
        body += f"Xfb{n} ck{n} sa{n} sb{n} fb_reset r0 fb{n} fbb{n} qrst{n} vdd 0 feedback_divider\n"
        body += f"Cfb{n} fb{n} 0 1f\n"
        body += f"Xq{n} fb{n} fbb{n} qrst{n} v0_{n} v90_{n} v180_{n} v270_{n} vdd 0 quad_divider\n"
        names += [f"ck{n}", f"fb{n}", f"fbb{n}"]
    tag = f"ratio_{freq / 1e9:.1f}".replace(".", "g")
    ngspice.run(ctx, tag, body, tran_control(stop, names, f"{tag}.txt"))
    table = load_table(ctx.workdir / f"{tag}.txt", names)
    return table, release, stop


def divider_figures(table, n, freq, start, stop, vdd):
    """Ratio, duty error and skew of one divider."""
    level = vdd / 2
    time = table["t"]
    fb_rises = need(window(crossings(time, table[f"fb{n}"], level, True), start, stop), 4, f"fb{n} rises")
    ck_rises = crossings(time, table[f"ck{n}"], level, True)
    counts = [np.count_nonzero((ck_rises > a) & (ck_rises <= b)) for a, b in zip(fb_rises, fb_rises[1:])]
    ratio = float(np.mean(counts)) if min(counts) == max(counts) else -1.0
    period = n / freq
    duty = duty_error(time, table[f"fb{n}"], level, start, stop, period)
    skew = pair_skew(time, table[f"fb{n}"], table[f"fbb{n}"], level, start, stop)
    return ratio, duty, skew


def ratio_keys(freq):
    return [(f"ratio_n{n}_{freq / 1e9:.1f}".replace(".", "g"), n) for n in N_SELECT]


def run_out_buffer(ctx):
    vdd = ctx.vdd
    freq = 4.8e9
    stop = 6e-9
    body = header_lines() + ck_driver("ckb", freq, vdd)
    body += "Xout ckb clk_out vdd 0 out_buffer\nCload clk_out 0 40f\n"
    names = ["ckb", "clk_out"]
    ngspice.run(ctx, "out_buffer", body, tran_control(stop, names, "out_buffer.txt"))
    table = load_table(ctx.workdir / "out_buffer.txt", names)
    period = 1 / freq
    time = table["t"]
    out = duty_error(time, table["clk_out"], vdd / 2, 2e-9, stop - period, period)
    driver = duty_error(time, table["ckb"], vdd / 2, 2e-9, stop - period, period)
    return 100 * out / period, 100 * driver / period


def main(argv=None):
    ctx = ngspice.from_environment(CELLS, __file__, argv)
    vdd = ctx.vdd
    level = vdd / 2
    figures = {}

    # REFERENCE PATH AND RELEASE
    for n in (8, 10, 12):
        table, release, stop = run_release(ctx, n, ck_delay=37e-12)
        time = table["t"]
        if n == 8:
            start = 1.5 * REF_PERIOD
            figures["ref_duty_error_ps"] = 1e12 * max(
                duty_error(time, table["rclk"], level, start, stop, REF_PERIOD),
                duty_error(time, table["rclkb"], level, start, stop, REF_PERIOD), key=abs)
            figures["ref_skew_ps"] = 1e12 * pair_skew(time, table["rclk"], table["rclkb"], level, start, stop)
            phases = [table[p] for p in ("r0", "r90", "r180", "r270")]
            spacing = quad_spacings(time, phases, level, start, stop, REF_PERIOD / 2)
            for phase, value in zip(("0", "90", "180", "270"), spacing):
                figures[f"ref_quad_spacing_{phase}_ps"] = 1e12 * value
            figures["ref_quad_skew_ps"] = 1e12 * max(map(abs, spacing))
            figures["quad_function"] = int(quad_sequence_ok(time, table["r0"], table["r90"], level, start, stop))

        # reset holds (v0, v90) low, and the first fb rise after qrst falls raises v0
        held = (time > release - 2 * REF_PERIOD) & (time < release)
        low_held = bool(np.all(table["v0"][held] < 0.2 * vdd) and np.all(table["v90"][held] < 0.2 * vdd))
        qrst_fall = need(window(crossings(time, table["qrst"], level, False), release, stop), 1, "qrst fall")[0]
        fb_first = need(window(crossings(time, table["fb"], level, True), qrst_fall, stop), 1, "fb rise")[0]
        v0_first = need(window(crossings(time, table["v0"], level, True), qrst_fall, stop), 1, "v0 rise")[0]
        v90_first = need(window(crossings(time, table["v90"], level, True), qrst_fall, stop), 1, "v90 rise")[0]
        order_ok = fb_first < v0_first < fb_first + 100e-12 and v90_first > v0_first
        figures[f"quad_reset_n{n}"] = int(low_held and order_ok)

        ck_rises = crossings(time, table["ck"], level, True)
        figures[f"release_ck_edges_n{n}"] = int(np.count_nonzero((ck_rises > qrst_fall) & (ck_rises < fb_first)))
        r0_rises = crossings(time, table["r0"], level, True)
        nearest = r0_rises[np.argmin(np.abs(r0_rises - v0_first))]
        figures[f"release_offset_n{n}_ps"] = 1e12 * (v0_first - nearest)

        phases = [table[p] for p in ("v0", "v90", "v180", "v270")]
        spacing = quad_spacings(time, phases, level, v0_first - 1e-12, stop, REF_PERIOD / 2)
        figures[f"fb_quad_skew_n{n}_ps"] = 1e12 * max(map(abs, spacing))

    # DIVISION RATIO, DUTY AND SKEW
    duties, skews = [], []
    for freq in (3.2e9, 4.8e9, F_REQUIRED):
        table, release, stop = run_ratio(ctx, freq)
        for n in N_SELECT:
            ratio, duty, skew = divider_figures(table, n, freq, release + 1.8e-9, stop, vdd)
            figures[f"ratio_n{n}_{freq / 1e9:.1f}".replace(".", "g")] = ratio
            duties.append(duty)
            skews.append(skew)
    figures["fb_duty_error_ps"] = 1e12 * max(duties, key=abs)
    figures["fb_skew_ps"] = 1e12 * max(skews, key=abs)

    # highest clock at which every N still counts right, on a coarse grid
    fmax = F_REQUIRED if all(figures[k] == n for k, n in ratio_keys(F_REQUIRED)) else 0.0
    for freq in F_SEARCH if fmax else ():
        table, release, stop = run_ratio(ctx, freq)
        if not all(divider_figures(table, n, freq, release + 1.8e-9, stop, vdd)[0] == n for n in N_SELECT):
            break
        fmax = freq
    figures["fmax_ghz"] = fmax / 1e9

    # OUTPUT BUFFER
    out, driver = run_out_buffer(ctx)
    figures["out_duty_error_pct"] = out
    figures["out_buffer_duty_shift_pct"] = out - driver

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ngspice.SimulationError as error:
        print(f"clock_dev failed: {error}", file=sys.stderr)
        sys.exit(1)
