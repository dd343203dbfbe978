import sys

import numpy as np

from benches import clock_path, ngspice
from benches.mismatch import check_delvtrand, mismatched, subckt_text  # noqa: F401

CELLS = ["ref_buffer", "quad_divider", "feedback_divider", "pfd"]

SEEDS = range(1, 31)
FB_CLOCK = 3.2e9           # N = 8
# Seeds can share a deck, but a batch takes the same time points as one seed,
# every device still runs at each Newton iteration, and a run starts in about
# 0.02 s. Three seeds in one deck took 33.2 s against 32.2 s for three decks of
# one (ff_cold, schematic, run alone), so each deck holds one seed.
BATCH = 1

# The supply ramp leaves one spurious edge on each phase near 0.15 ns. Over
# the 30 seeds of the schematic run at tt, ss_hot and ff_cold, every later edge
# from 1.3 ns on lay within 0.11 ps of the same edge 5 ns later, so the window
# opens at 1 ns. The first four edges after it give three spacings, and the
# fourth is closed on the first edge one period later. The fourth edge came by
# 5.10 ns (ss_hot), and the run stops at 5.3 ns.
NOMINAL = clock_path.REF_PERIOD / 2          # quarter of the 200 MHz period
PERIOD = 4 * NOMINAL
START = 1.0e-9
STOP = 5.3e-9

# The model bench's nominal deck of the same path keeps 2 ps steps. The seed
# decks take 3 ps at the tt and ss processes, where every spacing of seed 1
# stayed within 0.08 ps of a 2 ps run (tt and ss_hot, schematic). At ff_cold
# 3 ps and 2.7 ps stop with a timestep too small on ref_in during a reference
# edge, and 2.5 ps moved the spacings by up to 0.30 ps against a 1 ps run, so
# the fast process keeps 2 ps.
MAX_STEP = 2e-12
SEED_STEP = {"tt": 3e-12, "ss": 3e-12, "ff": 2e-12}


# MISMATCHED PATHS
# Every device of the path is drawn, drivers and PFD loads too, because the
# reference buffer sets the reference divider's input duty and clk/clkb skew
# and the feedback divider sets the feedback divider's input duty. The clock
# driver in front of the feedback divider stands in for the ring and stays
# nominal.
DRAWN = ("ref_buffer", "quad_divider", "feedback_divider", "pfd")


def path_copy(seed, originals, vdd):
    """Deck text of one seed's clock path, every cell its own mismatched copy."""
    rng = np.random.default_rng(seed)
    s = f"_s{seed}"
    body = ""
    names = {}
    for instance, cell in (("refbuf", "ref_buffer"), ("qref", "quad_divider"), ("fbdiv", "feedback_divider"),
                           ("qfb", "quad_divider"), ("pfd0", "pfd"), ("pfd1", "pfd"), ("pfd2", "pfd"),
                           ("pfd3", "pfd")):
        names[instance] = f"{cell}_{instance}{s}"
        copy, _ = mismatched(originals[cell], names[instance], rng)
        body += copy

    body += clock_path.ref_chain(vdd, suffix=s, divider=names["qref"], buffer=names["refbuf"])
    body += clock_path.pfd_loads(s, [names[f"pfd{k}"] for k in range(4)])
    body += clock_path.ck_driver(f"ck{s}", FB_CLOCK, vdd)
    body += clock_path.dc_pin(f"n_sel0{s}", 0, vdd) + clock_path.dc_pin(f"n_sel1{s}", 0, vdd)
    body += clock_path.dc_pin(f"fb_reset{s}", 0, vdd)
    body += f"""
Xfbdiv{s} ck{s} n_sel0{s} n_sel1{s} fb_reset{s} r0{s} fb{s} fbb{s} qrst{s} vdd 0 {names["fbdiv"]}
Cclk_fb{s} fb{s} 0 1f
Xqfb{s} fb{s} fbb{s} qrst{s} v0{s} v90{s} v180{s} v270{s} vdd 0 {names["qfb"]}
"""
    phases = [f"{phase}{s}" for phase in ("r0", "r90", "r180", "r270", "v0", "v90", "v180", "v270")]
    return body, phases


def seed_step(ctx):
    return SEED_STEP[ctx.corner["process"]]


def run_batch(ctx, seeds, netlist):
    """One transient for several seeds; the spacings of each, reference and feedback."""
    originals = {cell: subckt_text(netlist, cell) for cell in DRAWN}
    body = clock_path.header_lines()
    names = {}
    for seed in seeds:
        text, names[seed] = path_copy(seed, originals, ctx.vdd)
        body += text

    name = f"seeds_{seeds[0]:02d}_{seeds[-1]:02d}"
    every = [node for seed in seeds for node in names[seed]]
    body += clock_path.TOLERANCES
    clock_path.run_stepped(ctx, name, body, lambda step: clock_path.tran_control(STOP, every, f"{name}.txt", step),
                           seed_step(ctx))
    table = clock_path.load_table(ctx.workdir / f"{name}.txt", every)

    level = ctx.vdd / 2
    result = {}
    for seed in seeds:
        waves = [table[node] for node in names[seed]]
        result[seed] = (spacings_once(table["t"], waves[:4], level), spacings_once(table["t"], waves[4:], level))
    return result


def spacings_once(time, phases, level):
    """Spacings 0-90, 90-180, 180-270 and 270-0 less the nominal 1.25 ns, from the first four edges after START."""
    edges = [clock_path.crossings(time, wave, level, True) for wave in phases]
    firsts = []
    for k in range(4):
        here = edges[k][edges[k] >= START]
        if len(here) == 0:
            raise ngspice.SimulationError(f"phase {90 * k} has no rising edge in the window")
        firsts.append(here[0])
    lead = int(np.argmin(firsts))
    if firsts[lead] > START + 1.5 * NOMINAL:
        raise ngspice.SimulationError(f"no rising edge within a quarter period of {START * 1e9:g} ns")

    chain = [firsts[lead]]
    for step in range(1, 4):
        k = (lead + step) % 4
        later = edges[k][edges[k] > chain[-1]]
        if len(later) == 0 or later[0] > chain[-1] + 1.5 * NOMINAL:
            raise ngspice.SimulationError(f"phase {90 * k} does not follow phase {90 * ((k - 1) % 4)}")
        chain.append(later[0])
    chain.append(chain[0] + PERIOD)
    if not chain[3] < chain[4] < chain[3] + 1.5 * NOMINAL:
        raise ngspice.SimulationError(f"phase {90 * lead} does not follow phase {90 * ((lead + 3) % 4)}")

    result = [0.0] * 4
    for step in range(4):
        result[(lead + step) % 4] = float(chain[step + 1] - chain[step] - NOMINAL)
    return result


def skew_3sigma(samples):
    """Largest of the four spacings' abs(mean) + 3 sigma over seeds."""
    samples = np.asarray(samples)
    return float(np.max(np.abs(samples.mean(axis=0)) + 3 * samples.std(axis=0, ddof=1)))


def main(argv=None):
    ctx = ngspice.from_environment(CELLS, __file__, argv)
    check_delvtrand(ctx)
    netlist = ctx.netlist.read_text()

    ref_samples, fb_samples = [], []
    for first in range(0, len(SEEDS), BATCH):
        for ref, fb in run_batch(ctx, SEEDS[first:first + BATCH], netlist).values():
            ref_samples.append(ref)
            fb_samples.append(fb)

    # identical seeds would mean the offsets never reached the devices
    if np.std(np.asarray(ref_samples)[:, 0]) == 0.0:
        raise ngspice.SimulationError("every seed gave the same spacing")

    ref_figure = 1e12 * skew_3sigma(ref_samples)
    fb_figure = 1e12 * skew_3sigma(fb_samples)
    print(f"skew_3sigma_ref_ps = {ref_figure:.6g}")
    print(f"skew_3sigma_fb_ps = {fb_figure:.6g}")
    print(f"skew_3sigma_ps = {max(ref_figure, fb_figure):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ngspice.SimulationError as error:
        print(f"quad_skew failed: {error}", file=sys.stderr)
        sys.exit(1)
