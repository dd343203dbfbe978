"""Static phase error and reference spur over fixed mismatch seeds, both clock paths on transistors."""

import argparse
import csv
import resource
import re
import sys

import numpy as np

from benches import blocks, detector_offset, mismatch, model_bench, ngspice, quad_skew
from model import parameters

CELLS = ["ref_buffer", "quad_divider", "pfd", "pump_logic", "charge_pump", "bias_gen", "loop_filter"]

SEEDS = tuple(range(1, 31))
SHARE = 0.5                        # held vctrl as a share of VDD
CODE = detector_offset.CODE        # offset in ps is the charge offset over the pulse gain, both set by the code alike
X2 = 0
DELAYS = blocks.PULSE_GAIN_DELAYS  # source delay of V against R, one window each
PHASES = blocks.PULSE_PHASES
LIMIT_PS = 30.0
# static phase error of the loop bench's settling run (one draw) and the model bench's spur at 10 ps
# skew and 5% pump mismatch, both from the sign-off run of 31150b9
ONE_DRAW = {"tt": (7.79, -42.9), "ss_hot": (12.50, -46.6), "ff_cold": (7.76, -39.9)}
SPUR_RATIO = 12                    # the loop bench's N
# An offset in ps is a small difference of UP and DN charge. The pulse deck keeps 2 ps at ff, where
# 3 ps stopped on a reference edge, and a stalled run goes again at the next limit.
MAX_STEPS = {"ff": (2e-12,), "tt": (3e-12, 2e-12), "ss": (3e-12, 2e-12)}
SLOPE_RANGE = (0.005, 0.02)        # fC/ps at code 15, about 0.01 from the pulse runs of every corner

# DRAWN INSTANCES
# Every instance takes its own generator, default_rng([seed, key]). The keys of the cells that the
# loop bench also draws are its own, so seed 1 carries the loop bench's draw on them. The V side's
# ref_buffer stands in for the feedback divider's output stage and is drawn as well, so that the
# feedback quadrature divider sees an input duty and clk/clkb skew of the same kind as the reference one.
DRAWN = {"Xbuf_r": ("ref_buffer", 0), "Xquad_r": ("quad_divider", 1), "Xquad_v": ("quad_divider", 2),
         "Xpfd0": ("pfd", 3), "Xpfd90": ("pfd", 4), "Xpfd180": ("pfd", 5), "Xpfd270": ("pfd", 6),
         "Xpump1": ("charge_pump", 7), "Xpump2": ("charge_pump", 8),
         "Xlogic": ("pump_logic", 10), "Xbuf_v": ("ref_buffer", 11)}
GROUPS = {"reference_path": ("Xbuf_r", "Xquad_r"), "feedback_path": ("Xbuf_v", "Xquad_v"),
          "pfds": ("Xpfd0", "Xpfd90", "Xpfd180", "Xpfd270"), "pump_logic": ("Xlogic",),
          "pumps": ("Xpump1", "Xpump2")}

COLUMNS = (["seed", "spe_ps", "slope_fc_per_ps", "centre_ps", "charge_middle_fc", "source_crossing_ps"]
           + [f"delay_w{w}_{p}_ps" for w in range(len(DELAYS)) for p in PHASES]
           + [f"ref_spacing_{p}_ps" for p in PHASES] + [f"fb_spacing_{p}_ps" for p in PHASES]
           + ["pump1_charge_middle_fc", "pump2_charge_middle_fc", "pump1_charge_share_pct", "spur_dbc", "minutes"])


# DRAWS

def copies(netlist, seed, instances=tuple(DRAWN)):
    """{instance: (name of its copy, copy text)} with the seed's draw; seed 0 is the nominal cell."""
    result = {}
    for instance in instances:
        cell, key = DRAWN[instance]
        if seed == 0:
            continue
        name = f"{cell}_{instance[1:].lower()}_s{seed}"
        text, _ = mismatch.mismatched(mismatch.subckt_text(netlist, cell), name, np.random.default_rng([seed, key]))
        result[instance] = (name, text)
    return result


def with_copies(body, drawn, expected):
    """body with each drawn instance on its copy; every instance of expected must be in body."""
    texts = []
    for instance in expected:
        cell, _ = DRAWN[instance]
        pattern = rf"^({instance}\s.*\s){cell}$"
        count = len(re.findall(pattern, body, flags=re.MULTILINE))
        if count != 1:
            raise ngspice.SimulationError(f"deck has {count} instances {instance} of {cell}")
        if instance in drawn:
            name, text = drawn[instance]
            body = re.sub(pattern, rf"\g<1>{name}", body, flags=re.MULTILINE)
            texts.append(text)
    return "".join(texts) + body


# START STATE

STARTUP_FALLBACKS = (20e-12, 10e-12)
STARTUP_INSTANCES = ("Xpfd0", "Xpfd90", "Xpfd180", "Xpfd270", "Xlogic", "Xpump1", "Xpump2")


def start_state(ctx, name, drawn, hold_v):
    """Settled node levels of the detector and pumps with the PFDs off, the seed's draw in place."""
    nodes = blocks.pulse_held_nodes(ctx.netlist.read_text(), sense=True)
    first = blocks.PULSE_STARTUP_FIRST[ctx.corner["process"]]
    body = with_copies(blocks.pulse_startup_body(ctx.vdd, [hold_v], [(CODE, X2)], sense=True, first=first),
                       drawn, STARTUP_INSTANCES)
    # With some draws the supply ramp stalls on node code0 at 200 ps and at 50 ps as well (seed 5, ss_hot)
    steps = [blocks.PULSE_STARTUP_STEP[ctx.corner["process"]]]
    steps += [step for step in (blocks.PULSE_STARTUP_FALLBACK,) + STARTUP_FALLBACKS if step < steps[0]]
    for index, step in enumerate(steps):
        try:
            log = ngspice.run(ctx, name if index == 0 else f"{name}_{step * 1e12:.0f}ps", body,
                              blocks.pulse_startup_control(nodes, [hold_v], step, first))
            break
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step == steps[-1]:
                raise
    probes = [blocks.pulse_probe(node, 0, at) for node in nodes for at in ("end", "check")]
    return blocks.pulse_settled_states(ngspice.measures(log, probes), nodes, 1)[0]


# CHARGE BALANCE

def edge_names(window, side, phase, rise=1):
    return f"t{side}{phase}_w{window}" + ("" if rise == 1 else f"_{rise}")


def edge_control(vdd):
    """meas lines of the first rising edge of every phase after each window opens, R and V, and of the
    second R edge in the first window; and their names."""
    lines, names = [], []
    for window in range(len(DELAYS)):
        start, _ = blocks.pulse_window(window)
        for side in "rv":
            rises = (1, 2) if side == "r" and window == 0 else (1,)
            for phase in PHASES:
                for rise in rises:
                    name = edge_names(window, side, phase, rise)
                    lines.append(f"meas tran {name} when v({side}{phase})={vdd / 2:.5f} rise={rise} td={start:.6e}")
                    names.append(name)
    return "\n".join(lines), names


def pfd_delays(found, windows=len(DELAYS)):
    """t(Vk) - t(Rk) (s) of each PFD in each window, one row a window."""
    rows = []
    for window in range(windows):
        row = []
        for phase in PHASES:
            delay = found[edge_names(window, "v", phase)] - found[edge_names(window, "r", phase)]
            if abs(delay) > blocks.PULSE_COMPARISON / 2:
                raise ngspice.SimulationError(f"V{phase} lies {delay * 1e12:.0f} ps from R{phase} in window {window}")
            row.append(delay)
        rows.append(row)
    return np.array(rows)


def ring_spacings(firsts, seconds):
    """Spacings (s) 0-90, 90-180, 180-270 and 270-0 from the first rising edge of each phase and the
    second edge of each, in phase order; each spacing runs to the next phase's first later edge."""
    spacings = []
    for k in range(4):
        following = (k + 1) % 4
        later = firsts[following] if firsts[following] > firsts[k] else seconds[following]
        spacing = later - firsts[k]
        if not 0 < spacing < 2 * quad_skew.NOMINAL:
            raise ngspice.SimulationError(f"phase {PHASES[following]} does not follow phase {PHASES[k]}")
        spacings.append(spacing)
    return np.array(spacings)


def feedback_spacings(reference, delays):
    """V spacings (s) from the R spacings and one window's V-R delays of the four PFDs."""
    delays = np.asarray(delays, dtype=float)
    return np.asarray(reference, dtype=float) + np.roll(delays, -1) - delays


def balance(delays_ps, charges_fc):
    """(crossing, slope) of charge per comparison against the mean V-R delay at the PFD inputs, ps and fC/ps."""
    return detector_offset.zero_crossing(list(delays_ps), list(charges_fc))


def rough_crossing(delays, charges):
    """Zero of the least-squares line through the points, wherever it lies; the charge must rise."""
    slope, intercept = np.polyfit(np.asarray(delays, dtype=float), np.asarray(charges, dtype=float), 1)
    if not slope > 0:
        raise ValueError(f"charge falls as V is delayed (slope {slope:.3e}); UP and DN are swapped")
    return -intercept / slope


def charge_run(ctx, name, drawn, hold_v, state, waves=False, delays=DELAYS):
    """Charges per comparison (C) of both pumps and of pump 1, the PFD delays (s) and the R
    spacings (s) of one seed."""
    body = with_copies(blocks.pulse_body(ctx.vdd, hold_v, CODE, X2, state, delays, sense=True), drawn, tuple(DRAWN))
    extra, names = edge_control(ctx.vdd)
    pump_lines, pump_names = pump_control()
    extra += "\n" + pump_lines
    names += pump_names
    if waves:
        nets = [f"{side}{phase}" for side in "rv" for phase in PHASES] + ["up1", "dn1", "vctrl", "rclk", "rclkb",
                                                                           "vclk", "vclkb"]
        extra += "\nset wr_singlescale\nset wr_vecnames\nwrdata " + f"{name}.txt " + " ".join(f"v({n})" for n in nets)
    steps = MAX_STEPS[ctx.corner["process"]]
    for step in steps:
        try:
            log = ngspice.run(ctx, name, body, blocks.pulse_control(step, delays) + "\n" + extra)
            break
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step == steps[-1]:
                raise
            print(f"# {name} stopped at a {step * 1e12:g} ps limit, run again", file=sys.stderr)
    found = ngspice.measures(log, blocks.pulse_measure_names(delays) + names)
    comparisons = blocks.pulse_comparisons(X2)
    charges = blocks.pulse_charges(found, hold_v, ctx.vdd, comparisons, delays)
    pump1 = [found[name] / comparisons for name in pump_names]
    measured = pfd_delays(found)
    firsts = [found[edge_names(0, "r", phase)] for phase in PHASES]
    seconds = [found[edge_names(0, "r", phase, 2)] for phase in PHASES]
    return charges, pump1, measured, ring_spacings(firsts, seconds)


# PUMP CHARGE
# Pump 2 acts only where two PFDs overlap, so in lock pump 1 carries the whole offset. The model
# takes the seed's offset as pump 1's UP and DN charge mismatch, with UP at (1 + m/2) and DN at
# (1 - m/2) of the mean. With the reset pulse t the wider pulse is t + |d|, so the net charge of a
# comparison is zero at a delay d when m = -d / (t + |d|/2), which places the model's lock where the
# seed's charge balance lies at any offset.

def charge_share(spe_s, reset_delay_s):
    if not reset_delay_s > 0:
        raise ValueError(f"reset delay {reset_delay_s!r} s")
    return -spe_s / (reset_delay_s + abs(spe_s) / 2)


def pump_control():
    lines, names = [], []
    for window, (start, stop) in enumerate(blocks.pulse_window(index) for index in range(len(DELAYS))):
        lines.append(f"meas tran pump1_charge{window} integ i(Vsense1) from={start:.6e} to={stop:.6e}")
        names.append(f"pump1_charge{window}")
    return "\n".join(lines), names


# SPUR BY THE MODEL

def seeded_params(params, reference_s, feedback_s, shares):
    """Fitted parameters with the seed's spacings, and each pump of shares with UP and DN at
    (1 +- share/2) of its mean."""
    changes = {"reference_quad_spacings_s": [float(s) for s in reference_s],
               "feedback_quad_spacings_s": [float(s) for s in feedback_s]}
    changes.update(model_bench.pump_split(params, shares))
    return params.replace(**changes)


# STATISTICS

def spread(values):
    """(mean, sigma, abs(mean) + 3 sigma) over seeds; sigma is the sample deviation."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError(f"{values.size} seeds, or a seed without a figure")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma


def worst_seed(seeds, values):
    """(seed, value) of the largest magnitude."""
    if len(seeds) != len(values) or not seeds:
        raise ValueError(f"{len(seeds)} seeds against {len(values)} values")
    index = int(np.argmax(np.abs(np.asarray(values, dtype=float))))
    return seeds[index], values[index]


# ONE SEED

def seed_row(ctx, seed, hold_v, params, instances=tuple(DRAWN), tag=None, waves=False):
    started = cpu_seconds()
    netlist = ctx.netlist.read_text()
    drawn = copies(netlist, seed, instances)
    label = tag or f"seed{seed:02d}"
    state = start_state(ctx, f"{label}_startup", drawn, hold_v)
    # A balance beyond the windows is read again with the windows centred on its first estimate.
    centre = 0.0
    for attempt in (0, 1):
        sources = [centre + delay for delay in DELAYS]
        name = f"{label}_balance" + ("_centred" if attempt else "")
        charges, pump1, delays, reference = charge_run(ctx, name, drawn, hold_v, state, waves, sources)
        mean_delays_ps = delays.mean(axis=1) * 1e12
        charges_fc = [q * 1e15 for q in charges]
        try:
            spe, slope = balance(mean_delays_ps, charges_fc)
            break
        except ValueError as error:
            if attempt or "far outside" not in str(error):
                raise
            centre = round(rough_crossing([d * 1e12 for d in sources], charges_fc)) * 1e-12
            print(f"# {label}: balance beyond the windows, read again about {centre * 1e12:+.0f} ps", flush=True)
    source, _ = detector_offset.zero_crossing([d * 1e12 for d in sources], charges_fc)
    if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
        raise ngspice.SimulationError(f"{label}: charge slope {slope:.5f} fC/ps outside {SLOPE_RANGE}")
    middle = len(DELAYS) // 2
    feedback = feedback_spacings(reference, delays[middle])
    shares = {"pump1": charge_share(spe * 1e-12, params.pfd_reset_delay_s)}
    spur = model_bench.spur_in_lock(seeded_params(params, reference, feedback, shares), SPUR_RATIO)

    row = {"seed": seed, "spe_ps": spe, "slope_fc_per_ps": slope, "centre_ps": centre * 1e12,
           "charge_middle_fc": charges_fc[middle], "source_crossing_ps": source}
    for window in range(len(DELAYS)):
        for index, phase in enumerate(PHASES):
            row[f"delay_w{window}_{phase}_ps"] = delays[window][index] * 1e12
    for index, phase in enumerate(PHASES):
        row[f"ref_spacing_{phase}_ps"] = reference[index] * 1e12
        row[f"fb_spacing_{phase}_ps"] = feedback[index] * 1e12
    row["pump1_charge_middle_fc"] = pump1[middle] * 1e15
    row["pump2_charge_middle_fc"] = (charges[middle] - pump1[middle]) * 1e15
    row["pump1_charge_share_pct"] = 100 * shares["pump1"]
    row["spur_dbc"] = spur
    row["minutes"] = (cpu_seconds() - started) / 60
    return row


def block_rows(ctx, seed, hold_v, params, groups=tuple(GROUPS)):
    """The seed once with each block group of groups alone drawn, into blocks_seedNN.csv."""
    unknown = [group for group in groups if group not in GROUPS]
    if unknown:
        raise ValueError(f"no block group {unknown[0]}; the groups are {', '.join(GROUPS)}")
    rows = []
    for group in groups:
        instances = GROUPS[group]
        row = seed_row(ctx, seed, hold_v, params, instances, tag=f"seed{seed:02d}_{group}")
        rows.append(row)
        print(f"spe_seed{seed:02d}_{group}_ps = {row['spe_ps']:.2f}")
        print(f"spur_seed{seed:02d}_{group}_dbc = {row['spur_dbc']:.2f}", flush=True)
        write_csv(ctx.workdir / f"blocks_seed{seed:02d}.csv", rows)
    return rows


def read_csv(path):
    """{seed: row} of a seeds.csv, every column of COLUMNS a number."""
    rows = {}
    with open(path, newline="") as source:
        for line in csv.DictReader(source):
            try:
                row = {key: float(line[key]) for key in COLUMNS}
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}: a row without every column as a number") from None
            row["seed"] = int(row["seed"])
            rows[row["seed"]] = row
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def summary(rows, corner):
    """Printed figures over the seeds of rows, beside the one draw and the limit-skew estimate."""
    spe_mean, spe_sigma, spe_three = spread([row["spe_ps"] for row in rows])
    spur_mean, spur_sigma, _ = spread([row["spur_dbc"] for row in rows])
    pump2_mean, _, pump2_three = spread([row["pump2_charge_middle_fc"] for row in rows])
    seeds = [row["seed"] for row in rows]
    worst, worst_spe = worst_seed(seeds, [row["spe_ps"] for row in rows])
    spurs = [row["spur_dbc"] for row in rows]
    lines = [f"seeds = {len(rows)}",
             f"spe_mean_ps = {spe_mean:.2f}",
             f"spe_sigma_ps = {spe_sigma:.2f}",
             f"spe_3sigma_ps = {spe_three:.2f}",
             f"spe_worst_seed = {worst}",
             f"spe_worst_ps = {worst_spe:.2f}",
             f"spe_over_limit_seeds = {sum(abs(row['spe_ps']) > LIMIT_PS for row in rows)}",
             # a spur in dBc grows upwards, so its 3 sigma is the mean plus 3 sigma
             f"spur_mean_dbc = {spur_mean:.2f}",
             f"spur_sigma_db = {spur_sigma:.2f}",
             f"spur_3sigma_dbc = {spur_mean + 3 * spur_sigma:.2f}",
             f"spur_worst_dbc = {max(spurs):.2f}",
             f"spur_worst_seed = {seeds[int(np.argmax(spurs))]}",
             f"pump2_charge_mean_fc = {pump2_mean:.5f}",
             f"pump2_charge_3sigma_fc = {pump2_three:.5f}",
             f"minutes_of_seeds = {sum(row['minutes'] for row in rows):.1f}",
             f"spe_pass = {int(spe_three <= LIMIT_PS)}"]
    if corner in ONE_DRAW:
        spe, spur = ONE_DRAW[corner]
        lines += [f"# loop bench's one draw and the model bench's limit-skew spur, sign-off run of 31150b9",
                  f"spe_one_draw_ps = {spe:.2f}", f"spur_limit_skew_dbc = {spur:.1f}"]
    return lines


def cpu_seconds():
    """User and system time of this process and its finished ngspice runs."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def arguments(argv):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first seeds only, for a trial")
    parser.add_argument("--from-seed", type=int, default=SEEDS[0], help="seeds from this one on, in a run folder of their own")
    parser.add_argument("--params", help="fitted parameters of the corner (default tests/cases/fitted_CORNER.json)")
    parser.add_argument("--blocks", action="store_true", help="then the worst seed once a block group alone")
    parser.add_argument("--block-seed", type=int, help="this seed once a block group alone, and no other run")
    parser.add_argument("--groups", default=",".join(GROUPS), help="block groups of --blocks and --block-seed")
    parser.add_argument("--resume", action="store_true", help="keep the seeds already in the run folder's seeds.csv")
    parser.add_argument("--only", type=int, help="this seed alone, its waveforms written")
    return parser.parse_known_args(argv)


def main(argv=None):
    own, rest = arguments(argv)
    ctx = ngspice.from_environment(CELLS, __file__, rest)
    mismatch.check_delvtrand(ctx)
    params = parameters.load(own.params or ngspice.ROOT / "tests" / "cases" / f"fitted_{ctx.corner['name']}.json")
    hold_v = SHARE * ctx.vdd
    seeds = tuple(seed for seed in SEEDS if seed >= own.from_seed)[:own.seeds]
    if own.only is not None:
        row = seed_row(ctx, own.only, hold_v, params, waves=True)
        for key in COLUMNS:
            print(f"{key} = {row[key]:.6g}")
        return 0
    if own.block_seed is not None:
        block_rows(ctx, own.block_seed, hold_v, params, own.groups.split(","))
        print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")
        return 0
    earlier = read_csv(ctx.workdir / "seeds.csv") if own.resume and (ctx.workdir / "seeds.csv").exists() else {}
    if 0 in earlier:
        nominal = earlier[0]
    elif own.from_seed > SEEDS[0]:
        nominal = None
    else:
        nominal = seed_row(ctx, 0, hold_v, params, waves=True)
    if nominal:
        print(f"spe_nominal_ps = {nominal['spe_ps']:.2f}")
        print(f"spur_nominal_dbc = {nominal['spur_dbc']:.2f}", flush=True)
    rows = []
    for seed in seeds:
        if seed in earlier:
            row = earlier[seed]
            print(f"# seed {seed}: from the earlier run in this folder")
        else:
            row = seed_row(ctx, seed, hold_v, params, waves=seed == seeds[0])
        rows.append(row)
        print(f"# seed {seed}: {row['spe_ps']:+.2f} ps, slope {row['slope_fc_per_ps']:.5f} fC/ps, "
              f"spur {row['spur_dbc']:.1f} dBc, {row['minutes']:.2f} min", flush=True)
        write_csv(ctx.workdir / "seeds.csv", ([nominal] if nominal else []) + rows)

    lines = summary(rows, ctx.corner["name"])
    (ctx.workdir / "figures.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)

    if own.blocks:
        worst, _ = worst_seed([row["seed"] for row in rows], [row["spe_ps"] for row in rows])
        block_rows(ctx, worst, hold_v, params, own.groups.split(","))
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"seeds failed: {error}", file=sys.stderr)
        sys.exit(1)
