import math
import sys

import numpy as np

from benches import clock_path, ngspice

CELLS = ["ref_buffer", "quad_divider", "feedback_divider", "pfd"]

FB_CLOCK = 4.8e9                     # N = 12, the ring's fastest lock point
N_SEL = (0, 1)
R0_PERIOD = 2 * clock_path.REF_PERIOD
LIMIT = 1.25e-9                      # first V0 edge against the nearest R0 edge

# Release times at the fb_reset pin against the R0 edge nearest them. With the
# falling clk_ref edge where the logic launches, they span the early side of the
# R0 edge and bracket the retiming flop's decision, which lay 17 to 31 ps before
# it (release, tt, ss_hot, ff_cold and ss_hot at -40 C, schematic). A late
# release runs a whole R0 period longer than an early one, and the bisection puts
# about half of its releases on the late side next to the decision, so a far late
# release runs only when no target came out late.
TARGETS = [-0.625e-9, -50e-12, -10e-12]
LATE_FALLBACK = 0.625e-9
# Between those two targets the bisection brings a release within 1.3 ps of the
# decision, where the flop resolves slowest.
BISECTIONS = 5

# The sources start 0.3 ns in, after the supply ramp. The reference divider
# then comes up with R0 high and rises first at 2.85 to 2.87 ns (held-reset
# runs at tt, ss_hot and ff_cold, schematic), a whole R0 period earlier than
# with sources that start at 0, and the launch release 1.27 ns before it still
# falls where the edges have settled (quad_skew's window opens at 1 ns).
SOURCE_DELAY = 0.3e-9
HOLD_STOP = 3.3e-9                   # past the first R0 rise after the sources start
EARLIEST_R0 = 2e-9                   # the retiming edge follows the power-up R0 edge, with fb_reset high
# With 3 ps steps no offset moved by more than 0.3 ps and the decision point
# by 0.12 and 0.27 ps against the sign-off run's 2 ps (release, tt and ss_hot,
# schematic). At ff_cold a 3 ps run stopped with a timestep too small on ref_in
# at a reference edge (bisect_02, schematic), so the fast process keeps 2 ps.
MAX_STEP = 3e-12
MAX_STEP_FAST = 2e-12
SETTLE = 0.5e-9                      # the first R0 edge comes with the supply ramp
RELEASE_EDGE = 30e-12
CALIBRATION_RELEASE = 1e-9


# DECK PARTS

def reset_driver(suffix, at, vdd, load="fb_reset"):
    """fb_reset from a source through the output stages of a 1x flop of the logic."""
    s = suffix
    if at is None:
        wave = f"DC {vdd}"
    else:
        wave = f"PWL(0 {vdd} {at:.6e} {vdd} {at + RELEASE_EDGE:.6e} 0)"
    return f"""
Vrst{s} rst_src{s} 0 {wave}
Rrst{s} rst_src{s} rst_in{s} 200
Nmrst_p1{s} rst_mid{s} rst_in{s} vdd vdd pmos_rvt l=20n nfin=1
Nmrst_n1{s} rst_mid{s} rst_in{s} 0 0 nmos_rvt l=20n nfin=1
Nmrst_p2{s} {load}{s} rst_mid{s} vdd vdd pmos_rvt l=20n nfin=3   ; as the output stage of the kit's DFFHQNx1
Nmrst_n2{s} {load}{s} rst_mid{s} 0 0 nmos_rvt l=20n nfin=3
Cw_rst_mid{s} rst_mid{s} 0 {{wire_cap}}
Cw_{load}{s} {load}{s} 0 {{wire_cap}}
"""


def detector_loads(suffix):
    """The four PFDs on R and V, disabled as they are while the divider leaves reset."""
    s = suffix
    lines = [clock_path.dc_pin(f"en{s}", 0, 0).rstrip()]
    for k, phase in enumerate(("0", "90", "180", "270")):
        lines.append(f"Xpfd{k}{s} r{phase}{s} v{phase}{s} en{s} up{k}{s} dn{k}{s} vdd 0 pfd")
        lines.append(f"Cup{k}{s} up{k}{s} 0 1f")
        lines.append(f"Cdn{k}{s} dn{k}{s} 0 1f")
    return "\n".join(lines) + "\n"


def path_copy(suffix, at, vdd):
    """Reference path, feedback path and detector loads of one release; node names end in suffix."""
    s = suffix
    body = clock_path.ref_chain(vdd, delay=SOURCE_DELAY, suffix=s)
    body += detector_loads(s)
    body += clock_path.ck_driver(f"ck{s}", FB_CLOCK, vdd, delay=SOURCE_DELAY)
    body += clock_path.dc_pin(f"n_sel0{s}", N_SEL[0], vdd) + clock_path.dc_pin(f"n_sel1{s}", N_SEL[1], vdd)
    body += reset_driver(s, at, vdd)
    body += f"""
Xfbdiv{s} ck{s} n_sel0{s} n_sel1{s} fb_reset{s} r0{s} fb{s} fbb{s} qrst{s} vdd 0 feedback_divider
Xqfb{s} fb{s} fbb{s} qrst{s} v0{s} v90{s} v180{s} v270{s} vdd 0 quad_divider
Cclk_fb{s} fb{s} 0 1f
"""
    # wire loads between cells, as in hueds_core
    for net in ("rclk", "rclkb", "r0", "r90", "r180", "r270", "v0", "v90", "v180", "v270",
                "fbb", "qrst", "ck"):
        body += f"Cw_{net}{s} {net}{s} 0 {{wire_cap}}\n"
    return body


def probes(suffix):
    return [f"{net}{suffix}" for net in ("r0", "v0", "fb_reset", "qrst", "clk_ref")]


# MEASUREMENT

def release_offset(r0_edges, v0_edges, release, period=R0_PERIOD):
    """Signed time of the first V0 rising edge after the release from the nearest R0 rising edge.

    An R0 edge one period after the last one seen stands in for the edge after the run's end.
    """
    r0_edges = np.asarray(r0_edges, dtype=float)
    v0_edges = np.asarray(v0_edges, dtype=float)
    if not math.isfinite(release):
        raise ValueError("release time is not a number")
    if np.any(v0_edges <= release):
        raise ValueError("V0 rose before the release, so the reset does not hold it")
    if v0_edges.size == 0:
        raise ValueError("no V0 rising edge after the release")
    if r0_edges.size == 0:
        raise ValueError("no R0 rising edge")
    first = v0_edges[0]
    if not r0_edges[0] - period / 2 <= first <= r0_edges[-1] + period:
        raise ValueError("first V0 edge lies outside the R0 edges seen")
    candidates = np.append(r0_edges, r0_edges[-1] + period)
    nearest = candidates[np.argmin(np.abs(first - candidates))]
    return float(first - nearest)


def worst_offset(offsets):
    values = [abs(value) for value in offsets]
    if not values:
        raise ValueError("no release offsets")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a release offset is not a number")
    return max(values)


def aligned(offsets, limit=LIMIT):
    # 1 fs allows for the rounding of edge times near exactly the limit
    return int(worst_offset(offsets) <= limit + 1e-15)


# RUNS
# Two releases in one deck took 89 s against 46 s for one (tt), so a deck holds one.

def max_step(ctx):
    return MAX_STEP_FAST if ctx.corner["process"] == "ff" else MAX_STEP


def run_deck(ctx, name, release, stop):
    """One transient of one release, cut at the first V0 rising edge after it; the waveforms of its probes."""
    names = probes("_0")
    body = clock_path.header_lines() + path_copy("_0", release, ctx.vdd) + clock_path.TOLERANCES
    # the run ends on the first time point past the V0 edge, so the offset costs only the time it measures
    cut = f"stop when time > {release:.6e} when v(v0_0) > {ctx.vdd / 2:.4f}\n"
    clock_path.run_stepped(ctx, name, body, lambda step: cut + clock_path.tran_control(stop, names, f"{name}.txt", step),
                           max_step(ctx))
    table = clock_path.load_table(ctx.workdir / f"{name}.txt", names)
    return {net: table[f"{net}_0"] for net in ("r0", "v0", "fb_reset", "qrst", "clk_ref")} | {"t": table["t"]}


def edges(wave, time, level, rising=True):
    return clock_path.crossings(time, wave, level, rising)


def calibrate(ctx):
    """Held-reset run: the R0 edge that retimes, clk_ref edges, and the reset driver's delay."""
    body = clock_path.header_lines() + path_copy("_0", None, ctx.vdd) + clock_path.TOLERANCES
    # a lone driver into the fb_reset pin's two 1-fin gates gives its delay
    body += reset_driver("_cal", CALIBRATION_RELEASE, ctx.vdd, load="pin")
    body += "Nmpin_p pin_out pin_cal vdd vdd pmos_lvt l=20n nfin=1\nNmpin_n pin_out pin_cal 0 0 nmos_lvt l=20n nfin=1\n"
    names = probes("_0") + ["pin_cal"]
    clock_path.run_stepped(ctx, "hold", body, lambda step: clock_path.tran_control(HOLD_STOP, names, "hold.txt", step),
                           max_step(ctx))
    table = clock_path.load_table(ctx.workdir / "hold.txt", names)
    time, level = table["t"], ctx.vdd / 2

    r0 = edges(table["r0_0"], time, level)
    if r0.size == 0:
        raise ngspice.SimulationError("no R0 edge in reset")
    if np.any(table["v0_0"][time > r0[0] + SETTLE] > level):
        raise ngspice.SimulationError("V0 rose with fb_reset held")
    later = r0[r0 >= EARLIEST_R0]
    if r0.size < 2 or later.size == 0:
        raise ngspice.SimulationError(f"R0 edges in reset: {r0}")
    retime = later[0]

    falls = edges(table["clk_ref_0"], time, level, rising=False)
    before = falls[falls < retime]
    if before.size == 0:
        raise ngspice.SimulationError("no falling clk_ref edge before the retiming R0 edge")
    launch = before[-1]

    pin = edges(table["pin_cal"], time, level, rising=False)
    if pin.size != 1:
        raise ngspice.SimulationError("the reset driver gave no single falling edge")
    delay = pin[0] - CALIBRATION_RELEASE
    return retime, launch, delay


def measure_release(ctx, waves):
    """Release at the pin and qrst fall against the R0 edge nearest the release, first V0 edge and its offset.

    The first V0 edge and its offset are None when V0 has not risen by the end of the run.
    """
    time, level = waves["t"], ctx.vdd / 2
    release = edges(waves["fb_reset"], time, level, rising=False)
    if release.size != 1:
        raise ngspice.SimulationError(f"fb_reset fell {release.size} times")
    r0 = edges(waves["r0"], time, level)
    if r0.size == 0:
        raise ngspice.SimulationError("no R0 edge")
    v0 = edges(waves["v0"], time, level)
    v0 = v0[v0 > r0[0] + SETTLE]
    r0 = r0[1:]
    qrst = edges(waves["qrst"], time, level, rising=False)
    qrst = qrst[qrst > release[0]]
    near = r0[np.argmin(np.abs(r0 - release[0]))]
    qrst = qrst[0] - near if qrst.size else math.nan
    if v0.size == 0:
        return release[0] - near, None, None, qrst
    try:
        offset = release_offset(r0, v0, release[0])
    except ValueError as error:
        raise ngspice.SimulationError(str(error))
    return release[0] - near, v0[0], offset, qrst


def run_release(ctx, retime, delay, target, name):
    """One release, with V0 allowed up to a whole R0 period after the edge after the nearest."""
    waves = run_deck(ctx, name, retime + target - delay, retime + 2 * R0_PERIOD)
    result = measure_release(ctx, waves)
    if result[2] is None:
        raise ngspice.SimulationError(f"{name}: no V0 rising edge two R0 periods after the release")
    return result


def retiming_edge(result, retime):
    """Index of the R0 edge that V0 follows, 0 for the edge nearest the release."""
    _, first, offset, _ = result
    return round((first - offset - retime) / R0_PERIOD)


def main(argv=None):
    ctx = ngspice.from_environment(CELLS, __file__, argv)
    retime, launch, delay = calibrate(ctx)
    print(f"retime_r0_ns = {retime * 1e9:.6g}")
    print(f"launch_from_r0_ns = {(launch - retime) * 1e9:.6g}")

    # SWEEP
    # The first release leaves the driver's source on the falling clk_ref edge,
    # so that the driver's delay stands for the logic flop's clock to output.
    targets = [launch - retime + delay] + TARGETS
    results = {}
    for index, target in enumerate(targets):
        results[target] = run_release(ctx, retime, delay, target, f"sweep_{index:02d}")
    if all(retiming_edge(results[target], retime) == 0 for target in targets):
        targets.append(LATE_FALLBACK)
        results[LATE_FALLBACK] = run_release(ctx, retime, delay, LATE_FALLBACK, f"sweep_{len(targets) - 1:02d}")

    # DECISION POINT
    # The flop lets qrst go on the nearest edge for early releases and one R0
    # period later for late ones; the bisection closes on the boundary.
    early = [target for target in targets if retiming_edge(results[target], retime) == 0]
    late = [target for target in targets if retiming_edge(results[target], retime) > 0]
    if not early or not late:
        raise ngspice.SimulationError("every release left reset on the same R0 edge, so the sweep missed the flop's decision")
    low, high = max(early), min(late)
    if low > high:
        raise ngspice.SimulationError("the retiming edge changes more than once across the sweep")
    for step in range(BISECTIONS):
        middle = (low + high) / 2
        results[middle] = run_release(ctx, retime, delay, middle, f"bisect_{step:02d}")
        if retiming_edge(results[middle], retime) > 0:
            high = middle
        else:
            low = middle

    # FIGURES
    offsets = []
    for index, target in enumerate(sorted(results)):
        pin, _, offset, qrst = results[target]
        offsets.append(offset)
        print(f"release_{index:02d}_from_r0_ps = {pin * 1e12:.4f}")
        print(f"release_{index:02d}_offset_ns = {offset * 1e9:.6g}")
        if math.isfinite(qrst):
            print(f"release_{index:02d}_qrst_from_r0_ns = {qrst * 1e9:.6g}")
    print(f"decision_from_r0_ps = {(low + high) / 2 * 1e12:.4f}")
    print(f"release_offset_max_ns = {worst_offset(offsets) * 1e9:.6g}")
    print(f"release_aligned = {aligned(offsets)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ngspice.SimulationError as error:
        print(f"release failed: {error}", file=sys.stderr)
        sys.exit(1)
