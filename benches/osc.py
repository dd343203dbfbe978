import csv
import sys

from benches import ngspice

CELLS = ["ring_vco", "bias_gen", "feedback_divider", "out_buffer"]
BANDS = range(16)
LEVELS = (0.35, 0.5, 0.65)
START_BANDS = (0, 15)
START_LEVELS = (0.35, 0.65)
TARGET_LOW = 3.2
TARGET_HIGH = 4.8
PERIODS = 4                   # periods averaged per point
SETTLE_PERIODS = 2
START_PERIODS = 10
IMBALANCE = 0.002             # V between the two nodes of a stage at the start

# RUN LENGTH
# The period guess sets only the run length and the time step. A guess far too short makes a
# measure fail, which stops the bench, so a wrong guess can never pass silently.
FASTEST_PERIOD = {"ss": 0.24e-9, "tt": 0.17e-9, "ff": 0.13e-9}   # band 0 at 0.35 VDD
BAND_STEP = {"ss": 0.20, "tt": 0.16, "ff": 0.12}                # period growth per band code
MARGIN = 1.4
STEPS_PER_PERIOD = 80
# The BSIM-CMG devices stall the time step on slow bands above about 5 ps.
LONGEST_STEP = 4e-12


def period_guess(ctx, band):
    process = ctx.corner["process"]
    return FASTEST_PERIOD[process] * (1 + BAND_STEP[process] * band) * MARGIN


def time_step(period):
    return min(period / STEPS_PER_PERIOD, LONGEST_STEP)


def circuit(ctx):
    vdd = ctx.vdd
    lines = [
        ".options method=trap",
        f"Vsupply vdd 0 {vdd}",
        "",
        "* CONTROL VOLTAGE AND BAND CODE",
        f"Vcontrol control_drive 0 {0.5 * vdd}",
        "Rcontrol control_drive vctrl 1k",
        f"Cfilter vctrl 0 {{0.29p*cap_scale}} ic={0.5 * vdd}",
    ]
    for bit in range(4):
        lines += [f"Vband{bit} band{bit}_drive 0 0", f"Rband{bit} band{bit}_drive band{bit} 1k"]
    lines += [
        "",
        "* RING, BIAS AND REAL LOADS",
        "Xbias pb0 pb1 pb2 pb3 vdd 0 bias_gen",
        "Xring vctrl 0 band0 band1 band2 band3 ck ckb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring_vco",
        "Xdivider ck n_sel0 n_sel1 fb_reset r0 fb fbb qrst vdd 0 feedback_divider",
        "Xbuffer ckb clk_out vdd 0 out_buffer",
        "Cclock_tree clk_out 0 40f",
        "Cfb fb 0 1f",
        "Cfbb fbb 0 1f",
    ]
    for net, level in (("n_sel0", 0), ("n_sel1", vdd), ("fb_reset", 0), ("r0", 0)):
        lines += [f"V{net} {net}_drive 0 {level}", f"R{net} {net}_drive {net} 1k"]
    for net in ("ck", "ckb", "clk_out", "fb", "fbb", "qrst"):
        lines.append(f"Cwire_{net} {net} 0 {{wire_cap}}")
    return "\n".join(lines) + "\n"


def band_code(ctx, band):
    return [f"alter vband{bit} dc={ctx.vdd if band >> bit & 1 else 0}" for bit in range(4)]


def point_name(band, level):
    return f"b{band:02d}_l{round(level * 100)}"


# FREQUENCY SWEEP
def sweep(ctx):
    """Frequency in GHz of every band at every control level, from one deck."""
    vdd = ctx.vdd
    half = vdd / 2
    # Every run skips the operating point (uic), which fails with the divider and the bias loop in
    # the deck. The ring starts from a snapshot of a running ring, and the filter capacitor's ic is
    # altered with each level so that vctrl is settled from the first step.
    snapshot = " ".join(f"v(ph{m})={vdd if m in (0, 5, 6, 7) else 0}" for m in range(8))
    body = circuit(ctx) + f".ic {snapshot}\n"
    control = []
    names = []
    for band in BANDS:
        period = period_guess(ctx, band)
        settle = SETTLE_PERIODS * period
        stop = settle + (PERIODS + 1.5) * period
        control += band_code(ctx, band)
        for level in LEVELS:
            name = point_name(band, level)
            control += [
                f"alter vcontrol dc={level * vdd:.6f}",
                f"alter cfilter ic={level * vdd:.6f}",
                f"tran {time_step(period):.4g} {stop:.4g} uic",
                f"meas tran first_{name} when v(ph0)={half} rise=1 td={settle:.4g}",
                f"meas tran last_{name} when v(ph0)={half} rise={PERIODS + 1} td={settle:.4g}",
            ]
            names += [f"first_{name}", f"last_{name}"]
    log = ngspice.run(ctx, "osc_sweep", body, "\n".join(control))
    found = ngspice.measures(log, names)
    table = {}
    for band in BANDS:
        for level in LEVELS:
            name = point_name(band, level)
            span = found[f"last_{name}"] - found[f"first_{name}"]
            if span <= 0:
                raise ngspice.SimulationError(f"no period measured at {name}")
            table[band, level] = PERIODS / span / 1e9
    return table


# START FROM EQUAL-NODE STATES
def start_check(ctx):
    """1 when the ring starts from both equal-node states at the extreme bands and levels."""
    vdd = ctx.vdd
    started = True
    for state in (0, 1):
        values = []
        for node in range(8):
            stage = node % 4
            level = vdd if (stage % 2 == 0) != bool(state) else 0.0
            level += IMBALANCE / 2 if node < 4 else -IMBALANCE / 2
            values.append(f"v(ph{node})={level:.4f}")
        body = circuit(ctx) + ".ic " + " ".join(values) + "\n"
        control = []
        names = []
        for band in START_BANDS:
            period = period_guess(ctx, band)
            stop = START_PERIODS * period
            control += band_code(ctx, band)
            for level in START_LEVELS:
                name = f"s{state}_{point_name(band, level)}"
                control += [
                    f"alter vcontrol dc={level * vdd:.6f}",
                    f"alter cfilter ic={level * vdd:.6f}",
                    f"tran {time_step(period):.4g} {stop:.4g} uic",
                ]
                for node in (0, 5):
                    control.append(f"meas tran swing{node}_{name} pp v(ph{node}) "
                                   f"from={stop - 4 * period:.4g} to={stop:.4g}")
                    names.append(f"swing{node}_{name}")
        log = ngspice.run(ctx, f"osc_start{state}", body, "\n".join(control))
        swings = ngspice.measures(log, names)
        # A latched ring leaves its nodes still, a running one swings them nearly rail to rail.
        started = started and all(value > 0.75 * vdd for value in swings.values())
    return 1 if started else 0


# FIGURES
def touches_target(*bands):
    low = min(bottom for bottom, top in bands)
    high = max(top for bottom, top in bands)
    return high >= TARGET_LOW and low <= TARGET_HIGH


def figures(table, vdd):
    missing = [(band, level) for band in BANDS for level in LEVELS if (band, level) not in table]
    if missing:
        raise ngspice.SimulationError(f"no frequency for band and level {missing[0]}")
    ranges = {}
    for band in BANDS:
        bottom, top = table[band, 0.35], table[band, 0.65]
        if top <= bottom:
            raise ngspice.SimulationError(f"band {band} does not rise with vctrl")
        ranges[band] = (bottom, top)

    overlaps = []
    for band in BANDS[:-1]:
        faster, slower = ranges[band], ranges[band + 1]
        if touches_target(faster, slower):
            smaller = min(faster[1] - faster[0], slower[1] - slower[0])
            overlaps.append(100 * (slower[1] - faster[0]) / smaller)

    deviations = []
    for band in BANDS:
        if touches_target(ranges[band]):
            mean = (table[band, 0.65] - table[band, 0.35]) / (0.3 * vdd)
            lower = (table[band, 0.5] - table[band, 0.35]) / (0.15 * vdd)
            upper = (table[band, 0.65] - table[band, 0.5]) / (0.15 * vdd)
            deviations.append(100 * max(abs(lower - mean), abs(upper - mean)) / mean)

    if not overlaps or not deviations:
        raise ngspice.SimulationError("no band reaches 3.2 to 4.8 GHz")
    return {
        "f_low_ghz": min(table[band, 0.35] for band in BANDS),
        "f_high_ghz": table[0, 0.65],
        "overlap_min_pct": min(overlaps),
        "slope_dev_max_pct": max(deviations),
    }


def write_table(table, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band"] + [f"f_ghz_at_{level}_vdd" for level in LEVELS])
        for band in BANDS:
            writer.writerow([band] + [f"{table[band, level]:.5f}" for level in LEVELS])


def evaluate(ctx):
    table = sweep(ctx)
    write_table(table, ctx.workdir / "tuning.csv")
    result = figures(table, ctx.vdd)
    result["start_min"] = start_check(ctx)
    return result


def main():
    ctx = ngspice.from_environment(CELLS, __file__)
    try:
        result = evaluate(ctx)
    except ngspice.SimulationError as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1
    for name in ("f_low_ghz", "f_high_ghz", "overlap_min_pct", "start_min", "slope_dev_max_pct"):
        print(f"{name} = {result[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
