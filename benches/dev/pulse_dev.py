"""Net pump charge per comparison against phase error, at the codes the loop uses."""

import argparse
import math
import sys

from benches import blocks, measure, ngspice
from benches import detector_offset as offset
from benches.loop import subckt_nodes

CELLS = offset.CELLS

DELAYS = (-50e-12, -20e-12, -5e-12, 0.0, 5e-12, 20e-12, 50e-12)   # V against R, one window each
CODES = (15, 37)
SPACING = offset.COMPARISONS + 1   # one comparison at the new delay before each window

# WAVEFORMS
# Saved in each run for the steering drive, the cascode drains and the output current of pump 1.
STEERING = ["up_ot", "up_ob", "up_dt", "up_db", "dn_ot", "dn_ob", "dn_dt", "dn_db", "up_c", "dn_c", "dump",
            "up_s2", "up_s4", "dn_s2", "dn_s4"]
DETECTOR = ["up0", "dn0", "up1", "dn1", "xpfd0.reset", "xpfd0.both_n"]


def window(index):
    """(start, stop) of the charge window for DELAYS[index]."""
    start = offset.FIRST_EDGE + (offset.FIRST_WINDOW_EDGE + SPACING * index) * offset.COMPARISON + offset.WINDOW_LAG
    return start, start + offset.COMPARISONS * offset.COMPARISON


def edge_delay(edge):
    index = (edge - offset.FIRST_WINDOW_EDGE) // SPACING
    return DELAYS[min(len(DELAYS) - 1, max(0, index))]


def stop_time():
    return window(len(DELAYS) - 1)[1] + 50e-12


def clock(delayed, stop):
    points = ["0 0"]
    level = 0
    edge = 0
    while True:
        time = offset.FIRST_EDGE + edge * offset.COMPARISON + (edge_delay(edge) if delayed else 0.0)
        if time >= stop:
            break
        points.append(f"{time:.6e} {{{level}*vdd}}")
        level ^= 1
        points.append(f"{time + 40e-12:.6e} {{{level}*vdd}}")
        edge += 1
    return "PWL(" + " ".join(points) + ")"


def quiet_blocks(code, ramp=False):
    """PFDs, pump_logic, pumps, bias and filter at one code, pump 1's output through a sense source."""
    lines = [offset.pin("pump2_en", "{vdd}", ramp),
             offset.pin("pump_x2", "0", ramp),
             "Xpfd0 r0 v0 pfd_en up0 dn0 vdd 0 pfd",
             "Xpfd90 r90 v90 pfd_en up90 dn90 vdd 0 pfd",
             "Xpfd180 r180 v180 pfd_en up180 dn180 vdd 0 pfd",
             "Xpfd270 r270 v270 pfd_en up270 dn270 vdd 0 pfd",
             "Xlogic up0 up90 up180 up270 dn0 dn90 dn180 dn270 pump2_en up1 dn1 up2 dn2 overlap vdd 0 pump_logic",
             "Coverlap overlap 0 2f"]
    codes = []
    for index, bit in enumerate(offset.bits(code, 6)):
        lines.append(offset.pin(f"code{index}", "{vdd}" if bit else "0", ramp))
        codes.append(f"code{index}")
    codes = " ".join(codes)
    lines += [f"Xpump1 up1 dn1 pump_x2 {codes} pb0 pb1 pb2 pb3 out1 vdd 0 charge_pump",
              "Vsense1 out1 vctrl 0",
              f"Xpump2 up2 dn2 0 {codes} pb0 pb1 pb2 pb3 vctrl vdd 0 charge_pump",
              "Xbias pb0 pb1 pb2 pb3 vdd 0 bias_gen",
              "Xfilter vctrl 0 0 0 vdd 0 loop_filter"]
    return lines


def held_nodes(netlist, code):
    driven = {"vdd", "0", "pfd_en", "pump2_en", "pump_x2", "vctrl", "out1"}
    driven.update(f"code{index}" for index in range(6))
    driven.update(f"{side}{phase}" for side in "rv" for phase in (0, 90, 180, 270))
    nodes = []
    for line in quiet_blocks(code):
        fields = line.split()
        if not line.startswith("X"):
            continue
        ports, inner = subckt_nodes(netlist, fields[-1])
        nodes += [f"{fields[0].lower()}.{node}" for node in inner if node not in ports]
        nodes += [net for net in fields[1:-1] if net not in driven and net not in nodes]
    return nodes


def startup_body(vdd, share, code):
    lines = [".options method=gear",
             "Vsupply vdd 0 PWL(0 0 20n {vdd})",
             "Vpfd_en pfd_en 0 0"]
    lines += [f"V{side}{phase} {side}{phase} 0 0" for side in "rv" for phase in (0, 90, 180, 270)]
    lines += quiet_blocks(code, ramp=True)
    hold = share * vdd
    lines += [f"Vhold vctrl 0 {hold:.5f}", f".ic v(xfilter.cz)={hold:.5f}"]
    return "\n".join(lines)


def operating_state(ctx, share, code):
    nodes = held_nodes(ctx.netlist.read_text(), code)
    name = f"startup_{code}_{round(share * 100):03d}"
    output = ngspice.run(ctx, name, startup_body(ctx.vdd, share, code), offset.startup_control(nodes))
    names = [offset.probe_name(node, at) for node in nodes for at in ("end", "check")]
    return offset.settled_state(ngspice.measures(output, names), nodes)


def body(vdd, share, code, state):
    lines = [".options method=trap",
             "Vsupply vdd 0 {vdd}",
             f"Vref_r ref_r_src 0 {clock(False, stop_time())}",
             "Rref_r ref_r_src ref_r 100",
             f"Vref_v ref_v_src 0 {clock(True, stop_time())}",
             "Rref_v ref_v_src ref_v 100",
             f"Vrst rst_src 0 PWL(0 {{vdd}} {offset.RELEASE:.4g} {{vdd}} {offset.RELEASE + 40e-12:.4g} 0)",
             "Rrst rst_src rst 1k",
             "Xbuf_r ref_r rclk rclkb clk_ref_r vdd 0 ref_buffer",
             "Xbuf_v ref_v vclk vclkb clk_ref_v vdd 0 ref_buffer",
             "Cref_r clk_ref_r 0 2f",
             "Cref_v clk_ref_v 0 2f",
             "Xquad_r rclk rclkb rst r0 r90 r180 r270 vdd 0 quad_divider",
             "Xquad_v vclk vclkb rst v0 v90 v180 v270 vdd 0 quad_divider",
             f"Vpfd_en pfd_en_src 0 PWL(0 0 {offset.ENABLE:.4g} 0 {offset.ENABLE + 40e-12:.4g} {{vdd}})",
             "Rpfd_en pfd_en_src pfd_en 1k"]
    lines += quiet_blocks(code)
    hold = share * vdd
    lines += [f"Vhold hold_src 0 {hold:.5f}", "Rhold hold_src vctrl 100"]
    held = {**state, "vctrl": hold, "out1": hold, "xfilter.cz": hold}
    lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in held.items()))
    return "\n".join(lines)


def control(name):
    lines = [f"tran 1p {stop_time():.6e} 0 {offset.MAX_STEP:.3e}"]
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
              'echo "filter_cp = $&filter_cp"',
              "set wr_singlescale", "set wr_vecnames",
              "let pump1_out = -i(Vsense1)",
              f"wrdata {name}_wave.txt pump1_out i(Vhold) "
              + " ".join(f"v(xpump1.{node})" for node in STEERING) + " "
              + " ".join(f"v({node})" for node in DETECTOR)]
    return "\n".join(lines)


def measure_names():
    names = ["filter_cz", "filter_cp"]
    for index in range(len(DELAYS)):
        names += [f"{key}{index}" for key in
                  ("charge", "vctrl_mean", "vctrl_start", "vctrl_stop", "cz_start", "cz_stop")]
    return names


def charges(result, vdd, share):
    """Net charge per comparison (C) into the held filter in each window."""
    found = []
    for index in range(len(DELAYS)):
        if abs(result[f"vctrl_mean{index}"] - share * vdd) > 0.01 * vdd:
            raise ngspice.SimulationError(f"vctrl not held at {share} VDD in window {index}")
        total = (result[f"charge{index}"]
                 + result["filter_cz"] * (result[f"cz_stop{index}"] - result[f"cz_start{index}"])
                 + result["filter_cp"] * (result[f"vctrl_stop{index}"] - result[f"vctrl_start{index}"]))
        found.append(total / offset.COMPARISONS)
    return found


def check_curve(delays, charges_c):
    if len(delays) != len(charges_c) or len(delays) < 2:
        raise ValueError(f"{len(delays)} delays against {len(charges_c)} charges")
    if len(set(delays)) != len(delays):
        raise ValueError("a delay appears twice")
    if not all(math.isfinite(value) for value in list(delays) + list(charges_c)):
        raise ValueError("non-finite point on the charge curve")


def slopes(delays, charges_c):
    """Slope (A) between each pair of adjacent points, in delay order."""
    check_curve(delays, charges_c)
    points = sorted(zip(delays, charges_c))
    return [(q2 - q1) / (d2 - d1) for (d1, q1), (d2, q2) in zip(points, points[1:])]


def fit_slope(delays, charges_c):
    """Least-squares slope (A) of charge per comparison against delay."""
    check_curve(delays, charges_c)
    count = len(delays)
    mean_d = sum(delays) / count
    mean_q = sum(charges_c) / count
    spread = sum((d - mean_d) ** 2 for d in delays)
    return sum((d - mean_d) * (q - mean_q) for d, q in zip(delays, charges_c)) / spread


def dc_currents(ctx, share, codes):
    """{code: (UP, DN)} DC current (A) of pump 1 with vctrl held, from the pump fit's own decks."""
    hold = share * ctx.vdd
    reads = {}
    for direction in ("up", "dn"):
        segments = [(code, 0, direction) for code in sorted(codes, reverse=True)]
        name = f"dc_{direction}_{round(share * 100):03d}"
        (ctx.workdir / f"{name}.txt").unlink(missing_ok=True)
        ngspice.run(ctx, name, blocks.pump_body(ctx.vdd, hold, segments), blocks.pump_control(name, segments))
        reads.update(blocks.read_pump_run(ctx.workdir / f"{name}.txt", hold, ctx.vdd, segments))
    return {code: (reads[(code, 0, "up")][0], -reads[(code, 0, "dn")][0]) for code in codes}


def main(argv=None):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--share", type=float, default=0.5)
    parser.add_argument("--code", type=int, action="append")
    args, rest = parser.parse_known_args(argv)
    ctx = ngspice.from_environment(CELLS, __file__, rest)
    codes = args.code or list(CODES)
    share = args.share
    label = f"{round(share * 100):03d}"

    currents = dc_currents(ctx, share, codes)
    for code in codes:
        up, dn = currents[code]
        print(f"dc_code{code}_at_{label}: up = {up * 1e6:.3f} uA, dn = {dn * 1e6:.3f} uA")

    for code in codes:
        state = operating_state(ctx, share, code)
        name = f"pulse_{code}_{label}"
        output = ngspice.run(ctx, name, body(ctx.vdd, share, code, state), control(name))
        per_comparison = charges(ngspice.measures(output, measure_names()), ctx.vdd, share)
        dc = sum(currents[code]) / 2
        print(f"code {code}, {share} VDD, {ctx.name}: DC current {dc * 1e6:.3f} uA")
        for delay, charge in zip(DELAYS, per_comparison):
            print(f"  error {delay * 1e12:+6.1f} ps  charge {charge * 1e15:+.5f} fC")
        for (low, high), slope in zip(zip(DELAYS, DELAYS[1:]), slopes(DELAYS, per_comparison)):
            print(f"  slope {low * 1e12:+6.1f} to {high * 1e12:+6.1f} ps  {slope * 1e6:7.3f} uA  "
                  f"ratio {slope / dc:.3f}")
        overall = fit_slope(DELAYS, per_comparison)
        inner = fit_slope(DELAYS[2:5], per_comparison[2:5])
        print(f"  fit over +-50 ps {overall * 1e6:.3f} uA, ratio {overall / dc:.3f}; "
              f"over +-5 ps {inner * 1e6:.3f} uA, ratio {inner / dc:.3f}")
        print(f"ratio_code{code}_at_{label} = {overall / dc:.4f}")
        print(f"ratio_inner_code{code}_at_{label} = {inner / dc:.4f}")
        if not all(math.isfinite(q) for q in per_comparison):
            raise ngspice.SimulationError("non-finite charge")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"pulse_dev failed: {error}", file=sys.stderr)
        sys.exit(1)
