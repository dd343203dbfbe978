"""Static offset of the detector and pumps: the V delay at which the net pump charge is zero."""

import math
import sys

from benches import ngspice

CELLS = ["ref_buffer", "quad_divider", "pfd", "pump_logic", "charge_pump", "bias_gen", "loop_filter"]

PERIOD = 2.5e-9           # 400 MHz reference
FIRST_EDGE = 1e-9
COMPARISON = PERIOD / 2   # one of the four detectors compares on every reference edge
DELAYS = (-20e-12, 0.0, 20e-12)   # V against R
CODE = 15
HOLD_SHARE = 0.5          # vctrl as a share of VDD
RELEASE = 4.5e-9          # both quad_dividers leave reset together
ENABLE = 6e-9
WINDOW_START = FIRST_EDGE + 24 * COMPARISON + 0.6e-9   # after the bias start-up (about 30 ns)
COMPARISONS = 8
WINDOW_STOP = WINDOW_START + COMPARISONS * COMPARISON
MAX_STEP = 2e-12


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


def clock(delay, stop):
    # 40 ps edges, 50% duty
    points = ["0 0"]
    level = 0
    time = FIRST_EDGE + delay
    while time < stop:
        points.append(f"{time:.6e} {{{level}*vdd}}")
        level ^= 1
        points.append(f"{time + 40e-12:.6e} {{{level}*vdd}}")
        time += COMPARISON
    return "PWL(" + " ".join(points) + ")"


def body(vdd, delay):
    def level(name, value):
        return f"V{name} {name}_src 0 {value}\nR{name} {name}_src {name} 1k"

    lines = [".options method=trap",
             "Vsupply vdd 0 PWL(0 0 200p {vdd})"]

    # SOURCES
    lines += [f"Vref_r ref_r_src 0 {clock(0.0, WINDOW_STOP)}",
              "Rref_r ref_r_src ref_r 100",
              f"Vref_v ref_v_src 0 {clock(delay, WINDOW_STOP)}",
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
              "Rpfd_en pfd_en_src pfd_en 1k",
              level("pump2_en", "{vdd}"),
              level("pump_x2", "0"),
              "Xpfd0 r0 v0 pfd_en up0 dn0 vdd 0 pfd",
              "Xpfd90 r90 v90 pfd_en up90 dn90 vdd 0 pfd",
              "Xpfd180 r180 v180 pfd_en up180 dn180 vdd 0 pfd",
              "Xpfd270 r270 v270 pfd_en up270 dn270 vdd 0 pfd",
              "Xlogic up0 up90 up180 up270 dn0 dn90 dn180 dn270 pump2_en up1 dn1 up2 dn2 overlap vdd 0 pump_logic",
              "Coverlap overlap 0 2f"]

    # PUMPS AND BIAS
    codes = []
    for index, bit in enumerate(bits(CODE, 6)):
        lines.append(level(f"code{index}", "{vdd}" if bit else "0"))
        codes.append(f"code{index}")
    codes = " ".join(codes)
    lines += [f"Xpump1 up1 dn1 pump_x2 {codes} pb0 pb1 pb2 pb3 vctrl vdd 0 charge_pump",
              f"Xpump2 up2 dn2 0 {codes} pb0 pb1 pb2 pb3 vctrl vdd 0 charge_pump",
              "Xbias pb0 pb1 pb2 pb3 vrb vp35 vp50 vp65 vdd 0 bias_gen",
              "Cvrb vrb 0 2f"]

    # FILTER HELD AT MID-RANGE
    # The hold source carries every net pump charge, and Cz starts at the held level so
    # nothing flows through R. The 100 Ohm lets Cp take each pulse, so the window must
    # start and end between comparisons.
    hold = HOLD_SHARE * vdd
    lines += ["Xfilter vctrl 0 0 0 vp35 vp50 vp65 vdd 0 loop_filter",
              f".ic v(xfilter.cz)={hold:.5f} v(vctrl)={hold:.5f}",
              f"Vhold hold_src 0 {hold:.5f}",
              "Rhold hold_src vctrl 100"]
    return "\n".join(lines)


def control():
    return "\n".join([
        f"tran 1p {WINDOW_STOP + 50e-12:.6e} 0 {MAX_STEP:.3e} uic",
        f"meas tran charge integ i(Vhold) from={WINDOW_START:.6e} to={WINDOW_STOP:.6e}",
        f"meas tran vctrl_mean avg v(vctrl) from={WINDOW_START:.6e} to={WINDOW_STOP:.6e}",
    ])


def main():
    ctx = ngspice.from_environment(CELLS, __file__)
    vdd = ctx.vdd

    charges = []
    for delay in DELAYS:
        name = f"detector_offset_{round(delay * 1e12):+d}ps".replace("+", "p").replace("-", "m")
        output = ngspice.run(ctx, name, body(vdd, delay), control())
        result = ngspice.measures(output, ["charge", "vctrl_mean"])
        if abs(result["vctrl_mean"] - HOLD_SHARE * vdd) > 0.01 * vdd:
            raise ngspice.SimulationError(f"vctrl not held in {name}: {result['vctrl_mean']:.4f} V")
        charges.append(result["charge"] / COMPARISONS)

    offset, slope = zero_crossing([d * 1e12 for d in DELAYS], [q * 1e15 for q in charges])
    print(f"offset_ps = {offset:.2f}")
    print(f"offset_abs_ps = {abs(offset):.2f}")
    print(f"charge_slope_fc_per_ps = {slope:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"detector_offset failed: {error}", file=sys.stderr)
        sys.exit(1)
