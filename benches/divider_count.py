import math
import pathlib
import sys

import numpy as np

from benches import clock_path, ngspice
from benches.release import reset_driver

CELLS = ["ring_vco", "bias_gen", "feedback_divider", "out_buffer"]

RATIOS = {8: (0, 0), 10: (1, 0), 12: (0, 1)}   # N: n_sel0, n_sel1
CASES = ((0, 0.65), (15, 0.35))                 # band, control level as a share of VDD
SKIPPED = 2                                     # clk_fb periods left out after the release
COUNTED = 8

# RELEASE
# The logic launches fb_reset on the falling clk_ref edge half a reference
# period before the R0 edge that retimes it. R0 stays low until that edge, so
# the retiming flop's master takes the release first.
R0_PERIOD = 2 * clock_path.REF_PERIOD
R0_RISE = 3e-9
RELEASE = R0_RISE - clock_path.REF_PERIOD / 2

# RUN LENGTH AND STEP
# The first ratio of a band is sized from these guesses, and the others from
# the ring frequency that it showed. They set only the run's length and step,
# never a figure. A case whose run holds too few ring cycles or too few steps
# a cycle runs once more, sized from its own frequency.
FREQUENCY_FLOOR_GHZ = {"ss": (4.0, 0.8), "tt": (5.0, 1.2), "ff": (6.5, 1.8)}     # band 0, band 15
FREQUENCY_CEILING_GHZ = {"ss": (7.5, 1.8), "tt": (10.0, 2.6), "ff": (12.5, 3.6)}
STEPS_PER_CYCLE = 50
LEAST_STEPS_PER_CYCLE = 40
LONGEST_STEP = 4e-12             # as in the osc bench, where longer steps stall on slow bands
LENGTH_MARGIN = 1.05


# COUNTING

def edge_array(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} edges are not a list of times")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} edges hold a value that is not a time")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} edges are not in rising order")
    return edges


def period_counts(ring_edges, divided_edges, start, cycles):
    """Ring cycles in each clk_fb period that lies wholly within the first `cycles` ring cycles after start.

    A period runs from one clk_fb rising edge up to the next, and holds the ring rising edges
    at or after its first edge and before its last.
    """
    ring = edge_array(ring_edges, "ring")
    divided = edge_array(divided_edges, "clk_fb")
    if not math.isfinite(start):
        raise ValueError("start is not a time")
    ring = ring[ring >= start]
    if ring.size < cycles + 1:
        raise ValueError(f"{ring.size} ring edges after the start, {cycles + 1} needed")
    end = ring[cycles]
    divided = divided[(divided >= start) & (divided <= end)]
    counts = []
    for first, last in zip(divided[:-1], divided[1:]):
        counts.append(int(np.count_nonzero((ring >= first) & (ring < last))))
    return counts


def miscounted(counts, ratio, skipped=SKIPPED, counted=COUNTED):
    """clk_fb periods of the counted ones whose ring-cycle count is not N; a period that never came counts too."""
    periods = counts[skipped:skipped + counted]
    return sum(1 for count in periods if count != ratio) + counted - len(periods)


def worst_error(counts, ratio, skipped=SKIPPED, counted=COUNTED):
    """Largest ring-cycle count error over the counted periods, signed as found."""
    periods = counts[skipped:skipped + counted]
    if not periods:
        raise ValueError("no counted clk_fb period")
    return max((count - ratio for count in periods), key=abs)


def window_cycles(ratio):
    # one period more than the skipped and counted ones, so that the first
    # clk_fb edge may come up to N ring cycles after the release
    return (SKIPPED + COUNTED + 1) * ratio


# DECK

def circuit(ctx, band, level, ratio):
    vdd = ctx.vdd
    lines = [
        ".options method=trap",
        f"Vsupply vdd 0 {vdd}",
        "",
        "* CONTROL VOLTAGE AND BAND CODE",
        f"Vcontrol control_drive 0 {level * vdd:.6f}",
        "Rcontrol control_drive vctrl 1k",
        f"Cfilter vctrl 0 {{0.29p*cap_scale}} ic={level * vdd:.6f}",
    ]
    for bit in range(4):
        lines += [f"Vband{bit} band{bit}_drive 0 {vdd if band >> bit & 1 else 0}",
                  f"Rband{bit} band{bit}_drive band{bit} 1k"]
    lines += [
        "",
        "* RING, BIAS AND LOADS",
        "Xbias pb0 pb1 pb2 pb3 vdd 0 bias_gen",
        "Xring vctrl band0 band1 band2 band3 ck ckb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring_vco",
        "Xdivider ck n_sel0 n_sel1 fb_reset r0 fb fbb qrst vdd 0 feedback_divider",
        "Xbuffer ckb clk_out vdd 0 out_buffer",
        "Cclock_tree clk_out 0 40f",
        "Cfb fb 0 1f",
        "Cfbb fbb 0 1f",
        "",
        "* RATIO SELECT",
    ]
    for net, value in zip(("n_sel0", "n_sel1"), RATIOS[ratio]):
        lines.append(clock_path.dc_pin(net, value, vdd).rstrip())
    lines += ["", "* R0 AND RELEASE"]
    lines.append(clock_path.ck_driver("r0", 1 / R0_PERIOD, vdd, delay=R0_RISE).strip())
    lines.append(reset_driver("", RELEASE, vdd).strip())
    lines.append("")
    for net in ("ck", "ckb", "clk_out", "fb", "fbb", "qrst"):
        lines.append(f"Cwire_{net} {net} 0 {{wire_cap}}")
    # as the osc bench, the ring starts from a snapshot of a running ring and skips the operating point
    snapshot = " ".join(f"v(ph{m})={vdd if m in (0, 5, 6, 7) else 0}" for m in range(8))
    lines.append(f".ic {snapshot}")
    return "\n".join(lines) + "\n"


def case_name(band, ratio):
    return f"b{band:02d}_n{ratio:02d}"


def load_run(path, names):
    """Waveforms of one run.

    ngspice can close a run with a second point at the stop time, less than a printed digit
    after the one before, so a last row that repeats the time of the row before it is left out.
    Any other repeated time still fails.
    """
    path = pathlib.Path(path)
    if path.is_file():
        rows = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
        if len(rows) > 3 and rows[-1].split()[0] == rows[-2].split()[0]:
            path = path.with_name(f"{path.stem}_closed.txt")
            path.write_text("\n".join(rows[:-1]) + "\n")
    return clock_path.load_table(path, names)


def run_case(ctx, band, level, ratio, stop, step):
    name = case_name(band, ratio)
    vectors = "v(ck) v(fb) v(qrst)"
    control = (f"set wr_singlescale\nset wr_vecnames\nsave {vectors}\n"
               f"tran {step:.4g} {stop:.4g} 0 {step:.4g} uic\nwrdata {name}.txt {vectors}\n")
    ngspice.run(ctx, name, circuit(ctx, band, level, ratio), control)
    table = load_run(ctx.workdir / f"{name}.txt", ["ck", "fb", "qrst"])
    half = ctx.vdd / 2
    time = table["t"]
    ring = clock_path.crossings(time, table["ck"], half, True)
    divided = clock_path.crossings(time, table["fb"], half, True)
    released = clock_path.crossings(time, table["qrst"], half, False)
    released = released[released > RELEASE]
    if released.size != 1:
        raise ngspice.SimulationError(f"{name}: qrst fell {released.size} times after the release")
    if not np.all(table["qrst"][(time > RELEASE - 0.5e-9) & (time < RELEASE)] > half):
        raise ngspice.SimulationError(f"{name}: qrst was not high before the release")
    return ring, divided, released[0]


def ring_frequency(ring_edges, start):
    after = ring_edges[ring_edges >= start]
    if after.size < 3:
        raise ngspice.SimulationError("the ring has fewer than three rising edges after the release")
    return (after.size - 1) / (after[-1] - after[0])


def measure_case(ctx, band, level, ratio, frequency=None):
    """Counts of the case's clk_fb periods and the ring frequency seen, from one run or two.

    Without a frequency, the run is sized from the corner's guesses.
    """
    cycles = window_cycles(ratio)
    if frequency is None:
        process = ctx.corner["process"]
        column = 0 if band == CASES[0][0] else 1
        stop = R0_RISE + cycles / (FREQUENCY_FLOOR_GHZ[process][column] * 1e9)
        step = min(1 / (STEPS_PER_CYCLE * FREQUENCY_CEILING_GHZ[process][column] * 1e9), LONGEST_STEP)
    else:
        stop = R0_RISE + LENGTH_MARGIN * cycles / frequency
        step = min(1 / (STEPS_PER_CYCLE * frequency), LONGEST_STEP)

    for attempt in range(2):
        ring, divided, start = run_case(ctx, band, level, ratio, stop, step)
        frequency = ring_frequency(ring, start)
        enough = np.count_nonzero(ring >= start) > cycles
        fine = 1 / (frequency * step) >= LEAST_STEPS_PER_CYCLE
        if enough and fine:
            return period_counts(ring, divided, start, cycles), frequency, attempt + 1
        stop = start + LENGTH_MARGIN * cycles / frequency
        step = min(1 / (STEPS_PER_CYCLE * frequency), LONGEST_STEP)
    raise ngspice.SimulationError(f"{case_name(band, ratio)}: the rerun still holds too few ring cycles or steps")


def main(argv=None):
    ctx = ngspice.from_environment(CELLS, __file__, argv)
    total = 0
    for band, level in CASES:
        frequency = None
        for ratio in RATIOS:
            counts, frequency, runs = measure_case(ctx, band, level, ratio, frequency)
            name = case_name(band, ratio)
            missed = miscounted(counts, ratio)
            total += missed
            print(f"f_ring_ghz_{name} = {frequency / 1e9:.5g}")
            print(f"miscounted_{name} = {missed}")
            print(f"# {name}: ring cycles in each clk_fb period after the release {counts}, "
                  f"periods {SKIPPED + 1} to {SKIPPED + COUNTED} counted, {runs} run(s)")
            if len(counts) > SKIPPED:
                print(f"count_error_{name} = {worst_error(counts, ratio)}")
    print(f"miscounted_cycles = {total}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"divider_count failed: {error}", file=sys.stderr)
        sys.exit(1)
