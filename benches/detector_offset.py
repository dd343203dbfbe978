"""Static offset of the detector and pumps: the V delay at which the net pump charge is zero."""

import math
import re
import sys

from benches import ngspice
from benches.loop import subckt_nodes

CELLS = ["ref_buffer", "quad_divider", "pfd", "pump_logic", "charge_pump", "bias_gen", "loop_filter"]

PERIOD = 2.5e-9           # 400 MHz reference
FIRST_EDGE = 1e-9
COMPARISON = PERIOD / 2   # one of the four detectors compares on every reference edge
DELAYS = (-20e-12, 0.0, 20e-12)   # V against R, one window each
SHARES = (0.35, 0.5, 0.65)        # held vctrl as a share of VDD, one run each
CODE = 15
RELEASE = 2e-9            # both quad_dividers leave reset together
ENABLE = 3.5e-9
FIRST_WINDOW_EDGE = 8     # the first comparison of each detector (edges 4 to 7) reads low
COMPARISONS = 4           # every detector once
SPACING = COMPARISONS + 1 # one comparison at the new delay before each window
WINDOW_LAG = 0.6e-9       # windows open and close between comparisons
MAX_STEP = 2e-12

# START-UP
# Each run starts from the state of the PFDs, pumps, bias and filter at the end of a start-up run of
# those blocks alone with the PFDs off. After a supply ramp the DN holds take about 100 ns to settle
# at ss_hot, and in the windows that drift read as offset.
# The DN hold at 0.65 VDD is the slowest node, within 0.07 mV of its end by 160 ns with the
# ss devices at -40 C.
STARTUP_STOP = 200e-9
STARTUP_CHECK = 160e-9
STARTUP_STEP = 50e-12
# The bias nets and the pumps' mirror gates, holds and dump buffer must have stopped moving. The
# stacks of the off DAC bits float and still drift by 5 mV at ff_cold, with no effect on the current.
SETTLING = ["pb0", "pb1"] + [f"{pump}.{node}" for pump in ("xpump1", "xpump2")
                             for node in ("gp", "gn", "pcas", "ncas", "rd_up", "rd_dn", "dump")]
SETTLED = 0.2e-3          # V from STARTUP_CHECK to the end


def window(index):
    """(start, stop) of the charge window for DELAYS[index]."""
    start = FIRST_EDGE + (FIRST_WINDOW_EDGE + SPACING * index) * COMPARISON + WINDOW_LAG
    return start, start + COMPARISONS * COMPARISON


def edge_delay(edge):
    """Delay of V edge number edge (the reference edge at FIRST_EDGE + edge * COMPARISON).

    Edges up to the first window's own take the first delay, and each later delay starts
    one comparison before its window.
    """
    index = (edge - FIRST_WINDOW_EDGE) // SPACING
    return DELAYS[min(len(DELAYS) - 1, max(0, index))]


def stop_time():
    return window(len(DELAYS) - 1)[1] + 50e-12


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


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def clock(delayed, stop):
    # 40 ps edges, 50% duty
    points = ["0 0"]
    level = 0
    edge = 0
    while True:
        time = FIRST_EDGE + edge * COMPARISON + (edge_delay(edge) if delayed else 0.0)
        if time >= stop:
            break
        points.append(f"{time:.6e} {{{level}*vdd}}")
        level ^= 1
        points.append(f"{time + 40e-12:.6e} {{{level}*vdd}}")
        edge += 1
    return "PWL(" + " ".join(points) + ")"


def pin(name, value, ramp=False):
    """A static pin through 1 kOhm, rising with the supply in the start-up run."""
    level = f"PWL(0 0 20n {value})" if ramp and value != "0" else value
    return f"V{name} {name}_src 0 {level}\nR{name} {name}_src {name} 1k"


def quiet_blocks(ramp=False):
    """PFDs, pump_logic, pumps, bias and filter, with their static pins."""
    lines = [pin("pump2_en", "{vdd}", ramp),
             pin("pump_x2", "0", ramp),
             "Xpfd0 r0 v0 pfd_en up0 dn0 vdd 0 pfd",
             "Xpfd90 r90 v90 pfd_en up90 dn90 vdd 0 pfd",
             "Xpfd180 r180 v180 pfd_en up180 dn180 vdd 0 pfd",
             "Xpfd270 r270 v270 pfd_en up270 dn270 vdd 0 pfd",
             "Xlogic up0 up90 up180 up270 dn0 dn90 dn180 dn270 pump2_en up1 dn1 up2 dn2 overlap vdd 0 pump_logic",
             "Coverlap overlap 0 2f"]

    # PUMPS AND BIAS
    codes = []
    for index, bit in enumerate(bits(CODE, 6)):
        lines.append(pin(f"code{index}", "{vdd}" if bit else "0", ramp))
        codes.append(f"code{index}")
    codes = " ".join(codes)
    lines += [f"Xpump1 up1 dn1 pump_x2 {codes} pb0 pb1 pb2 pb3 vctrl vdd 0 charge_pump",
              f"Xpump2 up2 dn2 0 {codes} pb0 pb1 pb2 pb3 vctrl vdd 0 charge_pump",
              "Xbias pb0 pb1 pb2 pb3 vdd 0 bias_gen"]

    lines.append("Xfilter vctrl 0 0 0 vdd 0 loop_filter")
    return lines


def startup_body(vdd, share):
    lines = [".options method=gear",
             "Vsupply vdd 0 PWL(0 0 20n {vdd})",
             "Vpfd_en pfd_en 0 0"]
    lines += [f"V{side}{phase} {side}{phase} 0 0" for side in "rv" for phase in (0, 90, 180, 270)]
    lines += quiet_blocks(ramp=True)

    # vctrl is held without the 100 Ohm, so that the pumps settle at exactly the level of the run
    # while Cz recovers from the supply ramp
    hold = share * vdd
    lines += [f"Vhold vctrl 0 {hold:.5f}",
              f".ic v(xfilter.cz)={hold:.5f}"]
    return "\n".join(lines)


def held_nodes(netlist):
    """Node names in the deck of every internal node and output net of the quiet blocks."""
    driven = {"vdd", "0", "pfd_en", "pump2_en", "pump_x2", "vctrl"}
    driven.update(f"code{index}" for index in range(6))
    driven.update(f"{side}{phase}" for side in "rv" for phase in (0, 90, 180, 270))
    nodes = []
    for line in quiet_blocks():
        fields = line.split()
        if not line.startswith("X"):
            continue
        ports, inner = subckt_nodes(netlist, fields[-1])
        nodes += [f"{fields[0].lower()}.{node}" for node in inner if node not in ports]
        nodes += [net for net in fields[1:-1] if net not in driven and net not in nodes]
    return nodes


def probe_name(node, at):
    return f"{at}_" + re.sub(r"\W", "_", node)


def startup_control(nodes):
    lines = [f"tran {STARTUP_STEP:.3e} {STARTUP_STOP:.6e} 0 {STARTUP_STEP:.3e} uic"]
    for node in nodes:
        lines.append(f"meas tran {probe_name(node, 'end')} find v({node}) at={STARTUP_STOP:.6e}")
        lines.append(f"meas tran {probe_name(node, 'check')} find v({node}) at={STARTUP_CHECK:.6e}")
    return "\n".join(lines)


def settled_state(result, nodes):
    """{node: volts} at the end of the start-up; a SETTLING node missing or still moving raises."""
    missing = [node for node in SETTLING if node not in nodes]
    if missing:
        raise ngspice.SimulationError(f"start-up has no node {', '.join(missing)}")
    state = {}
    moving = []
    for node in nodes:
        end = result[probe_name(node, "end")]
        check = result[probe_name(node, "check")]
        if not (math.isfinite(end) and math.isfinite(check)):
            raise ngspice.SimulationError(f"start-up left {node} at {end!r}")
        if node in SETTLING and abs(end - check) > SETTLED:
            moving.append(f"{node} {1e3 * (end - check):+.2f} mV")
        state[node] = end
    if moving:
        raise ngspice.SimulationError("start-up not settled by its end: " + ", ".join(moving))
    return state


def body(vdd, share, state):
    lines = [".options method=trap",
             "Vsupply vdd 0 {vdd}"]

    # SOURCES
    lines += [f"Vref_r ref_r_src 0 {clock(False, stop_time())}",
              "Rref_r ref_r_src ref_r 100",
              f"Vref_v ref_v_src 0 {clock(True, stop_time())}",
              "Rref_v ref_v_src ref_v 100",
              f"Vrst rst_src 0 PWL(0 {{vdd}} {RELEASE:.4g} {{vdd}} {RELEASE + 40e-12:.4g} 0)",
              "Rrst rst_src rst 1k"]

    # QUADRATURE PATHS
    lines += ["Xbuf_r ref_r rclk rclkb clk_ref_r vdd 0 ref_buffer",
              "Xbuf_v ref_v vclk vclkb clk_ref_v vdd 0 ref_buffer",
              "Cref_r clk_ref_r 0 2f",
              "Cref_v clk_ref_v 0 2f",
              "Xquad_r rclk rclkb rst r0 r90 r180 r270 vdd 0 quad_divider",
              "Xquad_v vclk vclkb rst v0 v90 v180 v270 vdd 0 quad_divider"]

    # DETECTOR, DOUBLE-SAMPLING MODE
    lines += [f"Vpfd_en pfd_en_src 0 PWL(0 0 {ENABLE:.4g} 0 {ENABLE + 40e-12:.4g} {{vdd}})",
              "Rpfd_en pfd_en_src pfd_en 1k"]
    lines += quiet_blocks()

    # FILTER HELD
    # The hold source takes the net charge at vctrl, and Cz starts at the held level. Charge
    # that reaches Cz through R or from its own switches is added from the change of v(cz).
    # The 100 Ohm lets Cp take each pulse, so the window must start and end between comparisons.
    hold = share * vdd
    lines += [f"Vhold hold_src 0 {hold:.5f}",
              "Rhold hold_src vctrl 100"]

    # START STATE
    # .ic holds these nodes in the operating point, so every device starts with its own charge.
    # With uic the OSDI device charges start at zero and the first step kicks the pump mirrors.
    held = {**state, "vctrl": hold, "xfilter.cz": hold}
    lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in held.items()))
    return "\n".join(lines)


def control():
    lines = [f"tran 1p {stop_time():.6e} 0 {MAX_STEP:.3e}"]
    for index in range(len(DELAYS)):
        start, stop = window(index)
        span = f"from={start:.6e} to={stop:.6e}"
        lines += [f"meas tran charge{index} integ i(Vhold) {span}",
                  f"meas tran vctrl_mean{index} avg v(vctrl) {span}",
                  f"meas tran vctrl_start{index} find v(vctrl) at={start:.6e}",
                  f"meas tran vctrl_stop{index} find v(vctrl) at={stop:.6e}",
                  f"meas tran cz_start{index} find v(xfilter.cz) at={start:.6e}",
                  f"meas tran cz_stop{index} find v(xfilter.cz) at={stop:.6e}"]
    lines += ["let filter_cz = @c.xfilter.c1[capacitance]",
              "let filter_cp = @c.xfilter.c2[capacitance]",
              'echo "filter_cz = $&filter_cz"',
              'echo "filter_cp = $&filter_cp"']
    return "\n".join(lines)


def operating_state(ctx, share):
    nodes = held_nodes(ctx.netlist.read_text())
    name = f"startup_{round(share * 100):03d}"
    output = ngspice.run(ctx, name, startup_body(ctx.vdd, share), startup_control(nodes))
    names = [probe_name(node, at) for node in nodes for at in ("end", "check")]
    return settled_state(ngspice.measures(output, names), nodes)


def charges(result, vdd, share):
    """Net charge per comparison (C) into the held filter for each window of one run."""
    found = []
    for index in range(len(DELAYS)):
        if abs(result[f"vctrl_mean{index}"] - share * vdd) > 0.01 * vdd:
            raise ngspice.SimulationError(
                f"vctrl not held at {share} VDD in window {index}: {result[f'vctrl_mean{index}']:.4f} V")
        total = (result[f"charge{index}"]
                 + result["filter_cz"] * (result[f"cz_stop{index}"] - result[f"cz_start{index}"])
                 + result["filter_cp"] * (result[f"vctrl_stop{index}"] - result[f"vctrl_start{index}"]))
        found.append(total / COMPARISONS)
    return found


def main():
    ctx = ngspice.from_environment(CELLS, __file__)
    vdd = ctx.vdd
    names = ["filter_cz", "filter_cp"]
    for index in range(len(DELAYS)):
        names += [f"{key}{index}" for key in
                  ("charge", "vctrl_mean", "vctrl_start", "vctrl_stop", "cz_start", "cz_stop")]

    offsets = {}
    for share in SHARES:
        state = operating_state(ctx, share)
        name = f"detector_offset_{round(share * 100):03d}"
        output = ngspice.run(ctx, name, body(vdd, share, state), control())
        result = ngspice.measures(output, names)
        per_comparison = charges(result, vdd, share)
        offset, slope = zero_crossing([d * 1e12 for d in DELAYS], [q * 1e15 for q in per_comparison])
        offsets[share] = offset
        label = f"{round(share * 100):03d}"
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
