"""Static offset of the detector and pumps: the V delay at which the net pump charge is zero."""

import math
import sys

from benches import blocks, ngspice

CELLS = ["pfd", "pump_logic", "charge_pump", "bias_gen", "loop_filter"]

DELAYS = blocks.PULSE_GAIN_DELAYS  # V against R, one window each, in this order
SHARES = (0.35, 0.5, 0.65)         # held vctrl as a share of VDD, one run each
CODE = 15
X2 = 0
PHASES = blocks.PULSE_PHASES

# COMPARISONS
# Both clock paths are alike, so the eight phases come from one inverter each, driven by a source at
# its gate, in place of the reference buffers and the quadrature dividers. Every PFD is armed by one
# short R pulse while its V input rests, compares once at the first delay and once more before each
# window, which holds one comparison of every PFD.
COMPARISON = 1.25e-9               # one reference edge to the next
HALF_PERIOD = 2.5e-9               # 200 MHz phases, 50% duty
EDGE = 15e-12
ENABLE = 0.1e-9
ARM = (0.2e-9, 0.5e-9)             # R pulse that retimes each enable
FIRST_SLOT = 0.9e-9
LEAD_SLOTS = 4                     # first comparison of each PFD, outside every window
SPACING = 1                        # comparisons at the new delay before each window
SLOTS = 4                          # comparisons a window
WINDOW_LAG = 0.6e-9                # windows open and close between comparisons

# STEP
# 3 ps reads the offset 0.4 ps smaller than the deck with both quadrature paths at 2 ps at tt and
# 1.1 ps smaller at the slow and cold crossing (-4.77 against -5.13 ps and -9.81 against -10.94 ps at
# 0.5 VDD). 4 ps read it another 1.0 and 1.4 ps smaller there, from a zero-delay charge 0.010 to
# 0.014 fC lower (detector_offset, schematic).
# The PFDs' enable flip-flops and reset races stall the time step at limits that move with the
# corner, 4 ps at ff_cold and 2 ps at tt among them, so a run that stops with "timestep too small"
# runs again at the next limit.
MAX_STEPS = {"ff": (3e-12, 2e-12), "tt": (3e-12, 2e-12), "ss": (3e-12, 2e-12)}


def slot_time(slot):
    return FIRST_SLOT + slot * COMPARISON


def slot_delay(slot, delays=DELAYS):
    """V delay of comparison slot; the leading comparisons take the first delay."""
    index = (slot - LEAD_SLOTS) // (SPACING + SLOTS)
    return delays[min(len(delays) - 1, max(0, index))]


def window(index):
    """(start, stop) of the charge window of the index-th delay."""
    first = LEAD_SLOTS + SPACING + index * (SPACING + SLOTS)
    start = slot_time(first - 1) + WINDOW_LAG
    return start, start + SLOTS * COMPARISON


def stop_time(delays=DELAYS):
    return window(len(delays) - 1)[1] + 50e-12


def phase_source(side, phase, delays=DELAYS):
    """PWL of one phase; R gets its arming pulse, and V rests until its first comparison."""
    offset = PHASES.index(phase)
    stop = stop_time(delays)
    points = [(0.0, 0)]
    if side == "r":
        points += [(ARM[0], 0), (ARM[0] + EDGE, 1), (ARM[1], 1), (ARM[1] + EDGE, 0)]
    slot = offset
    while slot_time(slot) < stop:
        rise = slot_time(slot) + (slot_delay(slot, delays) if side == "v" else 0.0)
        for time, level in ((rise, 0), (rise + EDGE, 1), (rise + HALF_PERIOD, 1), (rise + HALF_PERIOD + EDGE, 0)):
            if time < stop:
                points.append((time, level))
        slot += len(PHASES)
    # the source drives the gate of an inverter, so it carries the phase inverted
    text = " ".join(f"{time:.6e} {{{1 - level}*vdd}}" for time, level in points)
    net = f"{side}{phase}"
    return "\n".join([f"V{net} {net}_n 0 PWL({text})",
                      f"Nd{net}p {net} {net}_n vdd vdd pmos_lvt l=20n nfin=2 ; as the divider's output keeper",
                      f"Nd{net}n {net} {net}_n 0 0 nmos_lvt l=20n nfin=2",
                      f"Cw_{net} {net} 0 {{wire_cap}}"])


def body(vdd, hold_v, state, delays=DELAYS):
    lines = [".options method=trap", "Vsupply vdd 0 {vdd}"]

    # PHASES
    lines += [phase_source(side, phase, delays) for side in "rv" for phase in PHASES]

    # DETECTOR AND PUMPS
    lines += [f"Vpfd_en pfd_en_src 0 PWL(0 0 {ENABLE:.4g} 0 {ENABLE + 40e-12:.4g} {{vdd}})",
              "Rpfd_en pfd_en_src pfd_en 1k"]
    for pin, level in blocks.pulse_pins(CODE, X2).items():
        lines += [f"V{pin} {pin}_src 0 {vdd * level:.5f}", f"R{pin} {pin}_src {pin} 1k"]
    lines += blocks.pulse_blocks(["pfd_en"] * len(PHASES))

    # FILTER HELD
    # The hold source takes the net charge at vctrl, and Cz starts at the held level. Charge that
    # reaches Cz through R is added from the change of v(cz).
    lines += [f"Vhold hold_src 0 {hold_v:.5f}", f"Rhold hold_src vctrl {blocks.HOLD_OHMS}"]

    # START STATE
    held = {**state, "vctrl": hold_v, "xfilter.cz": hold_v}
    lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in held.items()))
    return "\n".join(lines)


def control(max_step, delays=DELAYS):
    return blocks.charge_control(max_step, stop_time(delays), [window(index) for index in range(len(delays))])


def hold_charges(ctx, name, hold_v, state):
    """Net charge per comparison (C) in each window of one run at hold_v (V)."""
    steps = MAX_STEPS[ctx.corner["process"]]
    for step in steps:
        try:
            log = ngspice.run(ctx, name, body(ctx.vdd, hold_v, state), control(step))
            break
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step == steps[-1]:
                raise
            print(f"{name} stopped at a {step * 1e12:.0f} ps limit: {error}", file=sys.stderr)
    found = ngspice.measures(log, blocks.pulse_measure_names(DELAYS))
    return blocks.pulse_charges(found, hold_v, ctx.vdd, SLOTS, DELAYS)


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

    offsets = {}
    for share, hold, state in zip(SHARES, holds, states):
        label = f"{round(share * 100):03d}"
        per_comparison = hold_charges(ctx, f"detector_offset_{label}", hold, state)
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
