import argparse
import sys

import numpy as np

from benches import ngspice
from benches import osc
from benches import ring_noise
from benches.clock_path import crossings, dc_pin, load_table, window

CELLS = ["ring_vco", "bias_gen", "feedback_divider", "out_buffer"]
N_SELECT = {8: (0, 0), 10: (1, 0), 12: (0, 1)}
TARGET = 4.8e9
DIVIDER_SPARE = 1.2
PERIODS = 6
DIVIDED_PERIODS = 6
STEP = 1e-12
RELEASE = 1.5e-9


# RING ON ITS OWN SUPPLY
# The ring cell, its two taps included, runs from vring so that its current is read alone.

def circuit(ctx, scale=None, release=None):
    text = osc.circuit(ctx)
    ring = " vdd 0 ring_vco"
    if ring not in text:
        raise ngspice.SimulationError("osc.circuit has no ring_vco instance on vdd")
    if release:
        # osc holds r0 and fb_reset low, which leaves the divider's retimed reset floating; here it
        # is released on a 1 GHz r0, as in the clock development deck
        vdd = ctx.vdd
        held = ["Vr0 r0_drive 0 0", "Vfb_reset fb_reset_drive 0 0"]
        if any(line not in text for line in held):
            raise ngspice.SimulationError("osc.circuit no longer holds r0 and fb_reset low")
        text = text.replace(held[0], f"Vr0 r0_drive 0 PULSE(0 {vdd} 0.3n 30p 30p 470p 1n)")
        text = text.replace(held[1], f"Vfb_reset fb_reset_drive 0 PWL(0 {vdd} {release} {vdd} "
                                     f"{release + 40e-12:.4g} 0)")
    override = f" scale={scale}" if scale else ""
    text = text.replace(ring, f" vring 0 ring_vco{override}")
    return text + f"Vring vring 0 {ctx.vdd}\n"


def points(ctx, plan, scale=None):
    """Frequency (GHz) and ring supply current (A) at each (band, share of VDD)."""
    vdd = ctx.vdd
    control = []
    names = []
    for index, (band, share) in enumerate(plan):
        period = osc.period_guess(ctx, band)
        settle = 3 * period
        stop = settle + (PERIODS + 1.5) * period
        control += osc.band_code(ctx, band)
        control += [
            f"alter vcontrol dc={share * vdd:.6f}",
            f"alter cfilter ic={share * vdd:.6f}",
            f"tran {osc.time_step(period):.4g} {stop:.4g} uic",
            f"meas tran first_{index} when v(ph0)={vdd / 2} rise=1 td={settle:.4g}",
            f"meas tran last_{index} when v(ph0)={vdd / 2} rise={PERIODS + 1} td={settle:.4g}",
            f"meas tran iring_{index} avg i(vring) from=first_{index} to=last_{index}",
        ]
        names += [f"first_{index}", f"last_{index}", f"iring_{index}"]
    log = ngspice.run(ctx, "ring_points", circuit(ctx, scale) + osc.running_snapshot(vdd), "\n".join(control))
    found = ngspice.measures(log, names)
    result = []
    for index in range(len(plan)):
        span = found[f"last_{index}"] - found[f"first_{index}"]
        if span <= 0:
            raise ngspice.SimulationError(f"no period at point {plan[index]}")
        result.append((PERIODS / span / 1e9, -found[f"iring_{index}"]))
    return result


# POWER AT 4.8 GHZ

def power_at_target(ctx, scale=None):
    """Band, control voltage, current and power of the ring at 4.8 GHz, 0.5 VDD band search first."""
    middle = points(ctx, [(band, 0.5) for band in osc.BANDS], scale)
    band = int(np.argmin([abs(freq * 1e9 - TARGET) for freq, _ in middle]))
    shares = (0.35, 0.5, 0.65)
    table = points(ctx, [(band, share) for share in shares], scale)
    freqs = np.array([freq for freq, _ in table]) * 1e9
    currents = np.array([current for _, current in table])
    if not freqs[0] <= TARGET <= freqs[-1]:
        raise ngspice.SimulationError(f"band {band} misses 4.8 GHz over the control range")
    share = float(np.interp(TARGET, freqs, shares))
    current = float(np.interp(TARGET, freqs, currents))
    return {"band_4g8": band, "vctrl_4g8_vdd": share, "iring_4g8_ua": 1e6 * current,
            "pring_4g8_mw": 1e3 * current * ctx.vdd,
            "band_middle_ghz": [round(freq, 3) for freq, _ in middle]}


# TAPS INTO THE DIVIDER AND THE BUFFER

def edge_time(time, wave, vdd, rising):
    """Mean 20-80% transition time."""
    low, high = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
    starts = crossings(time, wave, low, rising)
    ends = crossings(time, wave, high, rising)
    spans = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            spans.append(later[0] - start)
    if len(spans) < 3:
        raise ngspice.SimulationError("too few edges for a transition time")
    return float(np.mean(spans[1:]))


def duty_error_pct(time, wave, vdd, start, stop):
    rises = window(crossings(time, wave, vdd / 2, True), start, stop)
    falls = crossings(time, wave, vdd / 2, False)
    if len(rises) < 4:
        raise ngspice.SimulationError("too few edges for a duty cycle")
    period = float(np.mean(np.diff(rises)))
    highs = [falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)]
    return 100 * (float(np.mean(highs)) / period - 0.5), period


def divider_ratio(time, ck, fb, vdd, start):
    ck_rises = crossings(time, ck, vdd / 2, True)
    fb_rises = window(crossings(time, fb, vdd / 2, True), start, time[-1])
    if len(fb_rises) < 4:
        raise ngspice.SimulationError("too few divided edges")
    counts = [np.count_nonzero((ck_rises > a) & (ck_rises <= b)) for a, b in zip(fb_rises, fb_rises[1:])]
    return float(np.mean(counts)) if min(counts) == max(counts) else -1.0


def ring_taps(ctx, band, share, n, name, scale=None):
    """The real ring at one point, with the divider at N and the buffer into 40 fF."""
    vdd = ctx.vdd
    period = osc.period_guess(ctx, band)
    start = RELEASE + 1.8e-9
    stop = start + (DIVIDED_PERIODS + 2) * n * period
    sel0, sel1 = N_SELECT[n]
    control = osc.band_code(ctx, band) + [
        f"alter vcontrol dc={share * vdd:.6f}",
        f"alter cfilter ic={share * vdd:.6f}",
        f"alter vn_sel0 dc={sel0 * vdd}",
        f"alter vn_sel1 dc={sel1 * vdd}",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ph0) v(ph4) v(ck) v(ckb) v(fb) v(clk_out)",
        f"tran {STEP} {stop:.4g} 0 {min(osc.time_step(period), 2e-12):.4g} uic",
        f"wrdata {name}.txt v(ph0) v(ph4) v(ck) v(ckb) v(fb) v(clk_out)",
    ]
    ngspice.run(ctx, name, circuit(ctx, scale, RELEASE) + osc.running_snapshot(vdd), "\n".join(control))
    table = load_table(ctx.workdir / f"{name}.txt", ["ph0", "ph4", "ck", "ckb", "fb", "clk_out"])
    time = table["t"]
    ratio = divider_ratio(time, table["ck"], table["fb"], vdd, start)
    duty, out_period = duty_error_pct(time, table["clk_out"], vdd, start, time[-1])
    tap_duty, _ = duty_error_pct(time, table["ckb"], vdd, start, time[-1])
    return {
        "freq_ghz": 1e-9 / out_period,
        "ratio": ratio,
        "ck_rise_ps": 1e12 * edge_time(time, table["ck"], vdd, True),
        "ck_fall_ps": 1e12 * edge_time(time, table["ck"], vdd, False),
        "ph0_rise_ps": 1e12 * edge_time(time, table["ph0"], vdd, True),
        "out_duty_error_pct": duty,
        "ckb_duty_error_pct": tap_duty,
    }


def replica_ratio(ctx, freq, ramp):
    """The three dividers, each from a copy of the ring's tap driven at freq with the ring's edge."""
    vdd = ctx.vdd
    period = 1 / freq
    release = 1.0e-9
    stop = release + 1.5e-9 + (DIVIDED_PERIODS + 2) * 12 * period
    body = ["Vsupply vdd 0 PWL(0 0 200p {vdd})",
            "Vr0 r0_src 0 PULSE(0 {vdd} 0.3n 30p 30p 470p 1n)",
            "Rr0 r0_src r0 200",
            f"Vrst rst_src 0 PWL(0 {vdd} {release} {vdd} {release + 40e-12} 0)",
            "Rrst rst_src fb_reset 1k"]
    names = []
    for n, (sel0, sel1) in N_SELECT.items():
        high = period / 2 - ramp
        body += [f"Vph{n} ph{n} 0 PULSE(0 {vdd} 0 {ramp:.4g} {ramp:.4g} {high:.4g} {period:.6g})",
                 # the ring's tap, as drawn in ring_vco
                 f"Ntap{n}p1 mid{n} ph{n} vdd vdd pmos_lvt l=20n nfin=1",
                 f"Ntap{n}n1 mid{n} ph{n} 0 0 nmos_lvt l=20n nfin=1",
                 f"Ntap{n}p2 ck{n} mid{n} vdd vdd pmos_lvt l=20n nfin=3",
                 f"Ntap{n}n2 ck{n} mid{n} 0 0 nmos_lvt l=20n nfin=3",
                 f"Cmid{n} mid{n} 0 {{wire_cap}}",
                 f"Cck{n} ck{n} 0 {{wire_cap}}"]
        body.append(dc_pin(f"sa{n}", sel0, vdd) + dc_pin(f"sb{n}", sel1, vdd))
        body += [f"Xfb{n} ck{n} sa{n} sb{n} fb_reset r0 fb{n} fbb{n} qrst{n} vdd 0 feedback_divider",
                 f"Cfb{n} fb{n} 0 1f", f"Cfbb{n} fbb{n} 0 1f"]
        names += [f"ck{n}", f"fb{n}"]
    name = f"replica_{freq / 1e9:.1f}".replace(".", "g")
    vectors = " ".join(f"v({node})" for node in names)
    control = f"set wr_singlescale\nset wr_vecnames\nsave {vectors}\ntran {STEP} {stop:.4g} 0 1e-12\n"
    control += f"wrdata {name}.txt {vectors}\n"
    ngspice.run(ctx, name, "\n".join(body) + "\n", control)
    table = load_table(ctx.workdir / f"{name}.txt", names)
    return {n: divider_ratio(table["t"], table[f"ck{n}"], table[f"fb{n}"], vdd, release + 1.5e-9)
            for n in N_SELECT}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--scale", type=int)
    parser.add_argument("--part", default="power,taps")
    parser.add_argument("--ring", help="another ring_vco netlist in place of spice/ring_vco.sp")
    parser.add_argument("--tag", default="")
    parser.add_argument("--buffer", help="band:share points for the output buffer, e.g. 0:0.5,1:0.65")
    parser.add_argument("--slower", type=float, default=1.0,
                        help="osc's fastest-period guess times this, for a ring slower than the landed one")
    args = parser.parse_args(argv)
    osc.FASTEST_PERIOD = {process: args.slower * period for process, period in osc.FASTEST_PERIOD.items()}
    workdir = ngspice.ROOT / "build" / "dev" / "ring_dev" / f"{args.corner}_k{args.scale or 'default'}{args.tag}"
    ctx = ngspice.from_environment(CELLS, __file__, ["--corner", args.corner, "--workdir", str(workdir)])
    if args.ring:
        ctx.netlist.write_text(ctx.netlist.read_text().replace(
            (ngspice.ROOT / "spice" / "ring_vco.sp").read_text(), open(args.ring).read()))
    parts = args.part.split(",")
    figures = {}
    if "power" in parts:
        figures.update(power_at_target(ctx, args.scale))
    if "probe" in parts:
        plan = [(0, 0.65), (0, 0.5), (1, 0.5), (2, 0.5), (4, 0.5), (8, 0.5), (15, 0.5), (15, 0.35)]
        for (band, share), (freq, current) in zip(plan, points(ctx, plan, args.scale)):
            figures[f"b{band}_{share}"] = (round(freq, 3), round(1e6 * current, 1))
    if "slope" in parts:
        plan = [(band, share) for band in (0, 1, 15) for share in (0.35, 0.5, 0.65)]
        found = points(ctx, plan, args.scale)
        for band in (0, 1, 15):
            (low, _), (middle, _), (high, _) = [found[k] for k, point in enumerate(plan) if point[0] == band]
            figures[f"b{band}"] = (round(low, 3), round(middle, 3), round(high, 3),
                                   f"span {100 * (high - low) / low:.1f}%",
                                   f"lower half {2 * (middle - low) / (high - low):.3f} of mean gain")
    if "noise" in parts:
        # the ring noise estimate at the band and control voltage of 4.8 GHz
        point = figures.get("band_4g8") is not None and figures or power_at_target(ctx, args.scale)
        vctrl = point["vctrl_4g8_vdd"] * ctx.vdd
        offsets = np.unique(np.concatenate([ring_noise.OFFSETS, [1e6]]))
        ring = ring_noise.ring_phase_noise(ctx, point["band_4g8"], vctrl, offsets)
        figures["noise_band"] = point["band_4g8"]
        figures["noise_vctrl_v"] = round(vctrl, 4)
        figures["noise_freq_ghz"] = round(ring["frequency_hz"] / 1e9, 4)
        figures["noise_power_uw"] = round(ring["power_w"] * 1e6, 1)
        index = int(np.flatnonzero(np.asarray(ring["offsets_hz"]) == 1e6)[0])
        figures["l_1mhz_dbc_hz"] = round(float(np.asarray(ring["l_dbc_hz"])[index]), 2)
    if "taps" in parts:
        top = ring_taps(ctx, 0, 0.65, 12, "taps_top", args.scale)
        for key, value in top.items():
            figures[f"top_{key}"] = value
        for n in (8, 10):
            figures[f"top_ratio_n{n}"] = ring_taps(ctx, 0, 0.65, n, f"taps_top_n{n}", args.scale)["ratio"]
        ramp = top["ph0_rise_ps"] * 1e-12 / 0.6
        spare = replica_ratio(ctx, DIVIDER_SPARE * top["freq_ghz"] * 1e9, ramp)
        for n, ratio in spare.items():
            figures[f"spare_ratio_n{n}"] = ratio
        figures["spare_freq_ghz"] = DIVIDER_SPARE * top["freq_ghz"]
    for point in args.buffer.split(",") if args.buffer else ():
        band, share = int(point.split(":")[0]), float(point.split(":")[1])
        out = ring_taps(ctx, band, share, 8, f"buffer_b{band}_{round(100 * share)}", args.scale)
        figures[f"buffer_b{band}_{share}"] = (f"{out['freq_ghz']:.3f} GHz",
                                              f"clk_out duty {out['out_duty_error_pct']:+.3f}%",
                                              f"ckb duty {out['ckb_duty_error_pct']:+.3f}%")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ngspice.SimulationError as error:
        print(f"ring_dev failed: {error}", file=sys.stderr)
        sys.exit(1)
