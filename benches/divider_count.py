import math
import pathlib
import sys

import numpy as np

from benches import clock_path, ngspice, osc
from benches.release import reset_driver

CELLS = osc.CELLS

RATIOS = {8: (0, 0), 10: (1, 0), 12: (0, 1)}   # N: n_sel0, n_sel1
CASES = ((0, 0.65), (15, 0.35))                 # band, control level as a share of VDD
# Every clk_fb period steps the counter through all of its states, and the whole sign-off run of
# 3178280 counted N in the first ten periods after the release at tt, ss_hot and ff_cold, first
# period included (divider_count, schematic). One period is left out and two are counted, which
# keeps the bench within two minutes a corner.
SKIPPED = 1                                     # clk_fb periods left out after the release
COUNTED = 2

# RELEASE
# The logic launches fb_reset on the falling clk_ref edge half a reference
# period before the R0 edge that retimes it. R0 stays low until that edge, so
# the retiming flop's master takes the release first.
R0_PERIOD = 2 * clock_path.REF_PERIOD
R0_RISE = 2e-9                  # qrst is high within 15 ps of the start (divider_count, every corner)
RELEASE = R0_RISE - clock_path.REF_PERIOD / 2

# RUN LENGTH AND STEP
# The first ratio of a band is sized from these guesses, and the others from
# the ring frequency that it showed. They set only the run's length and step,
# never a figure. A case whose run holds too few ring cycles or too few steps
# a cycle runs once more, sized from its own frequency.
# Band 0 ran at 5.84, 7.47 and 9.17 GHz and band 15 at 0.95, 1.49 and 2.41 GHz at ss_hot, tt and
# ff_cold (divider_count, e7b9b3e, schematic). The floors sit about 12% under those and set the
# length of the band's first run, the ceilings 20% over and set its step.
FREQUENCY_FLOOR_GHZ = {"ss": (5.1, 0.84), "tt": (6.6, 1.31), "ff": (8.1, 2.12)}   # band 0, band 15
FREQUENCY_CEILING_GHZ = {"ss": (7.0, 1.8), "tt": (9.0, 2.6), "ff": (11.0, 3.6)}
# The bench counts edges and reads no frequency to better than a percent, so 40 steps a ring cycle
# do, and a run under 32 is run again.
STEPS_PER_CYCLE = 40
LEAST_STEPS_PER_CYCLE = 32
LENGTH_MARGIN = 1.05

# The step limit binds on the slow band only, where the BSIM-CMG devices stall the step on vctrl
# at a limit that moves with the corner. On band 15, N = 8, 8 ps ran 30 ns at ss_hot and stopped
# at 4.4 ns at tt, 6 ps ran 30 ns at tt and stopped at once at ff_cold, and 5 ps stopped at 5.4 ns
# at ff_cold (divider_count deck, schematic). A run that stops so is run again at the first limit
# that cuts its step, and the band keeps the limit that ran.
STEP_LIMITS = (8e-12, 6e-12, 4e-12)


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
    # Half a period more than the skipped and counted ones, so that the first clk_fb edge may come
    # up to N/2 ring cycles after the release. It came 1 or 2 cycles after it in the sign-off run of
    # 3178280 (divider_count, every corner, schematic), and a later one leaves a counted period
    # out, which reads as a miscount.
    return (SKIPPED + COUNTED) * ratio + ratio // 2


# DECK

def circuit(ctx, band, level, ratio):
    vdd = ctx.vdd
    pins = ["* RATIO SELECT"]
    for net, value in zip(("n_sel0", "n_sel1"), RATIOS[ratio]):
        pins.append(clock_path.dc_pin(net, value, vdd).rstrip())
    pins += ["", "* R0 AND RELEASE"]
    pins.append(clock_path.ck_driver("r0", 1 / R0_PERIOD, vdd, delay=R0_RISE).strip())
    pins.append(reset_driver("", RELEASE, vdd).strip())
    pins.append("")
    return osc.circuit(ctx, band, level, pins) + osc.running_snapshot(vdd)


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


def run_case(ctx, band, level, ratio, stop, step, name=None):
    name = name or case_name(band, ratio)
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


def run_limited(ctx, band, level, ratio, stop, cycle_step, limits):
    """run_case at the first of the step limits under which it runs through.

    Returns the run's edges, its step and the limits from the one that ran on. Only a stalled run
    whose step a later limit would cut goes on to that limit."""
    tried = None
    for index, limit in enumerate(limits):
        step = min(cycle_step, limit)
        if tried is not None and step >= tried:
            continue
        name = case_name(band, ratio) if tried is None else f"{case_name(band, ratio)}_{limit * 1e12:.0f}ps"
        try:
            return run_case(ctx, band, level, ratio, stop, step, name), step, limits[index:]
        except ngspice.SimulationError as error:
            stalled = "timestep too small" in str(error).lower()
            if not stalled or all(later >= step for later in limits[index + 1:]):
                raise
            print(f"# {name}: stopped with the time step too small at a {step * 1e12:.2g} ps step")
        tried = step
    raise ngspice.SimulationError(f"{case_name(band, ratio)}: no step limit to run at")


def measure_case(ctx, band, level, ratio, frequency=None, limits=STEP_LIMITS):
    """Counts of the case's clk_fb periods, the ring frequency seen, the runs taken and the step
    limits left, from one run or two.

    Without a frequency, the run is sized from the corner's guesses.
    """
    cycles = window_cycles(ratio)
    if frequency is None:
        process = ctx.corner["process"]
        column = 0 if band == CASES[0][0] else 1
        stop = R0_RISE + cycles / (FREQUENCY_FLOOR_GHZ[process][column] * 1e9)
        cycle_step = 1 / (STEPS_PER_CYCLE * FREQUENCY_CEILING_GHZ[process][column] * 1e9)
    else:
        stop = R0_RISE + LENGTH_MARGIN * cycles / frequency
        cycle_step = 1 / (STEPS_PER_CYCLE * frequency)

    for attempt in range(2):
        (ring, divided, start), step, limits = run_limited(ctx, band, level, ratio, stop, cycle_step, limits)
        frequency = ring_frequency(ring, start)
        enough = np.count_nonzero(ring >= start) > cycles
        fine = 1 / (frequency * step) >= LEAST_STEPS_PER_CYCLE
        if enough and fine:
            return period_counts(ring, divided, start, cycles), frequency, attempt + 1, limits
        stop = start + LENGTH_MARGIN * cycles / frequency
        cycle_step = 1 / (STEPS_PER_CYCLE * frequency)
    raise ngspice.SimulationError(f"{case_name(band, ratio)}: the rerun still holds too few ring cycles or steps")


def main(argv=None):
    ctx = ngspice.from_environment(CELLS, __file__, argv)
    total = 0
    for band, level in CASES:
        frequency = None
        limits = STEP_LIMITS
        for ratio in RATIOS:
            counts, frequency, runs, limits = measure_case(ctx, band, level, ratio, frequency, limits)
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
