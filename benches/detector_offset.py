"""Static offset of the detector and pumps: the V delay at which the net pump charge is zero."""

import concurrent.futures
import math
import sys

from benches import blocks, ngspice

CELLS = ["ref_buffer", "quad_divider", "pfd", "pump_logic", "charge_pump", "bias_gen", "loop_filter"]

# The charge windows, clocks, start-up and reads are the pulse gain's own (blocks, PULSE GAIN), at
# one code in double-sampling mode with the loop bench's gain windows.
DELAYS = blocks.PULSE_GAIN_DELAYS
SHARES = (0.35, 0.5, 0.65)        # held vctrl as a share of VDD, one run each
CODE = 15
X2 = 0
# The offset is a small difference of UP and DN charge: 4 ps steps moved it at 0.5 VDD from -4.42 to
# -3.58 ps against 2 ps, from the same start state (detector_offset, tt, schematic).
MAX_STEP = 2e-12


def worst_offset(offsets):
    """(share, offset) of the largest offset magnitude in {share: offset}.

    Every offset must be a finite number.
    """
    if not offsets:
        raise ValueError("no offsets to compare")
    for share, offset in offsets.items():
        if not isinstance(offset, (int, float)) or not math.isfinite(offset):
            raise ValueError(f"offset at {share} VDD is {offset!r}")
    share = max(offsets, key=lambda key: abs(offsets[key]))
    return share, offsets[share]


def zero_crossing(delays, charges):
    """Delay (same unit as delays) where a least-squares line through the charges crosses zero.

    The charge must rise with the delay of V, because a later V widens UP. A fit that
    falls, or a crossing further from the points than their own span, raises ValueError.
    """
    if len(delays) != len(charges):
        raise ValueError(f"{len(delays)} delays against {len(charges)} charges")
    if len(delays) < 3:
        raise ValueError(f"a fit needs three points or more, got {len(delays)}")
    points = []
    for delay, charge in zip(delays, charges):
        try:
            delay, charge = float(delay), float(charge)
        except (TypeError, ValueError):
            raise ValueError(f"non-numeric point ({delay!r}, {charge!r})") from None
        if not (math.isfinite(delay) and math.isfinite(charge)):
            raise ValueError(f"non-finite point ({delay}, {charge})")
        points.append((delay, charge))

    count = len(points)
    mean_delay = sum(d for d, _ in points) / count
    mean_charge = sum(q for _, q in points) / count
    spread = sum((d - mean_delay) ** 2 for d, _ in points)
    if spread == 0:
        raise ValueError("every point has the same delay")
    slope = sum((d - mean_delay) * (q - mean_charge) for d, q in points) / spread
    if slope <= 0:
        raise ValueError(f"charge falls as V is delayed (slope {slope:.3e}); UP and DN are swapped")

    crossing = mean_delay - mean_charge / slope
    low = min(d for d, _ in points)
    high = max(d for d, _ in points)
    span = high - low
    if crossing < low - span or crossing > high + span:
        raise ValueError(f"zero crossing at {crossing:.3g} lies far outside the points {low:.3g} to {high:.3g}")
    return crossing, slope


def main():
    ctx = ngspice.from_environment(CELLS, __file__)
    holds = [share * ctx.vdd for share in SHARES]
    states = blocks.pulse_states(ctx, holds, [(CODE, X2)] * len(SHARES))

    labels = [f"{round(share * 100):03d}" for share in SHARES]

    def hold_run(label, hold, state):
        return blocks.pulse_run(ctx, f"detector_offset_{label}", hold, CODE, X2, state, DELAYS, max_step=MAX_STEP)

    # each hold starts from its own state in its own deck, so the three runs go side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(SHARES)) as pool:
        charges = list(pool.map(hold_run, labels, holds, states))

    offsets = {}
    for share, label, per_comparison in zip(SHARES, labels, charges):
        offset, slope = zero_crossing([d * 1e12 for d in DELAYS], [q * 1e15 for q in per_comparison])
        offsets[share] = offset
        print(f"offset_at_{label}_ps = {offset:.2f}")
        print(f"charge_slope_at_{label}_fc_per_ps = {slope:.5f}")
        print(f"charge_at_{label}_zero_delay_fc = {per_comparison[DELAYS.index(0.0)] * 1e15:.5f}")

    _, worst = worst_offset(offsets)
    print(f"offset_ps = {worst:.2f}")
    print(f"offset_abs_ps = {abs(worst):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"detector_offset failed: {error}", file=sys.stderr)
        sys.exit(1)
