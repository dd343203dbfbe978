"""Overlap flag of pump_logic from the detector's second stable state, and its silence in lock."""

import sys

import numpy as np

from benches import ngspice

CELLS = ["ref_buffer", "quad_divider", "pfd", "pump_logic", "charge_pump", "bias_gen", "loop_filter"]

PERIOD = 2.5e-9           # 400 MHz reference
FIRST_EDGE = 0.5e-9       # first rising edge of both sources
RELEASE_PHASE = 1.8e-9    # rst falls this long after a rising source edge, with the clock low
PRESET_END = 2.0e-9
# Three R0 edges (5.5, 10.5 and 15.5 ns) in both runs, and every PFD compares at least twice in
# the aligned run's quiet window. 22 ns at 2 ps and 16.5 ns at 3 ps gave the same edges within
# 1 ps and the same flags at ff_cold, and 5 ps stopped with "timestep too small" on ref_a at
# 0.65 ns (false_lock, ff_cold, schematic).
STOP = 16.5e-9
MAX_STEP = 3e-12
SETTLE = 1.5e-9           # start-up allowance after the first R0 edge
SIGNALS = ["r0", "v0", "up1", "dn1", "overlap", "vctrl"]


def body(vdd, r_release, v_release):
    """Two sources, two reference paths, the detector, both pumps and the filter."""
    high = PERIOD / 2 - 40e-12

    def release(name, when):
        return (f"V{name} {name}_src 0 PWL(0 {{vdd}} {when:.4g} {{vdd}} {when + 30e-12:.4g} 0)\n"
                f"R{name} {name}_src {name} 1k\n")

    def level(name, value):
        return f"V{name} {name}_src 0 {value}\nR{name} {name}_src {name} 1k\n"

    text = [".options method=trap",
            "Vsupply vdd 0 PWL(0 0 200p {vdd})",

            "* SOURCES",
            f"Vref_a ref_a_src 0 PULSE(0 {{vdd}} {FIRST_EDGE:.4g} 40p 40p {high:.4g} {PERIOD:.4g})",
            "Rref_a ref_a_src ref_a 100",
            f"Vref_b ref_b_src 0 PULSE(0 {{vdd}} {FIRST_EDGE:.4g} 40p 40p {high:.4g} {PERIOD:.4g})",
            "Rref_b ref_b_src ref_b 100",
            release("rst_r", r_release) + release("rst_v", v_release),

            "* QUADRATURE PATHS",
            "Xbuf_r ref_a rclk rclkb clk_ref_r vdd 0 ref_buffer",
            "Xbuf_v ref_b vclk vclkb clk_ref_v vdd 0 ref_buffer",
            "Cref_r clk_ref_r 0 2f",
            "Cref_v clk_ref_v 0 2f",
            "Xquad_r rclk rclkb rst_r r0 r90 r180 r270 vdd 0 quad_divider",
            "Xquad_v vclk vclkb rst_v v0 v90 v180 v270 vdd 0 quad_divider",

            "* DETECTOR, DOUBLE-SAMPLING MODE",
            level("pfd_en", "{vdd}") + level("pump2_en", "{vdd}"),
            "Xpfd0 r0 v0 pfd_en up0 dn0 vdd 0 pfd",
            "Xpfd90 r90 v90 pfd_en up90 dn90 vdd 0 pfd",
            "Xpfd180 r180 v180 pfd_en up180 dn180 vdd 0 pfd",
            "Xpfd270 r270 v270 pfd_en up270 dn270 vdd 0 pfd",
            "Xlogic up0 up90 up180 up270 dn0 dn90 dn180 dn270 pump2_en up1 dn1 up2 dn2 overlap vdd 0 pump_logic",
            "Coverlap overlap 0 2f",

            "* PUMPS AT CODE 33, FILTER FROM 0.5 VDD",
            level("code_high", "{vdd}") + level("code_low", "0"),
            "Xpump1 up1 dn1 code_low code_high code_low code_low code_low code_low code_high"
            " pb0 pb1 pb2 pb3 vctrl vdd 0 charge_pump",
            "Xpump2 up2 dn2 code_low code_high code_low code_low code_low code_low code_high"
            " pb0 pb1 pb2 pb3 vctrl vdd 0 charge_pump",
            "Xbias pb0 pb1 pb2 pb3 vdd 0 bias_gen",
            "Xfilter vctrl preset_en code_low code_low vdd 0 loop_filter",
            f"Vpreset preset_en_src 0 PWL(0 {{vdd}} {PRESET_END:.4g} {{vdd}} {PRESET_END + 30e-12:.4g} 0)",
            "Rpreset preset_en_src preset_en 1k",
            f".ic v(vctrl)={vdd / 2:.4g} v(xfilter.cz)={vdd / 2:.4g}",

            "* LOADS",
            "Cw_r0 r0 0 {wire_cap}", "Cw_v0 v0 0 {wire_cap}",
            "Cw_up1 up1 0 {wire_cap}", "Cw_dn1 dn1 0 {wire_cap}",
            "Cw_up2 up2 0 {wire_cap}", "Cw_dn2 dn2 0 {wire_cap}",
            "Cw_vctrl vctrl 0 {wire_cap}"]
    return "\n".join(text) + "\n"


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    slope = (wave[index + 1] - wave[index]) / (time[index + 1] - time[index])
    return time[index] + (level - wave[index]) / slope


def simulate(ctx, name, r_release, v_release):
    wave_file = f"{name}.txt"
    vectors = " ".join(f"v({signal})" for signal in SIGNALS)
    # uic starts every node at zero under the supply ramp, with the filter at its .ic level;
    # an operating point with the filter held by .ic falls into gmin stepping at ss_hot
    control = f"tran 1p {STOP:.4g} 0 {MAX_STEP:.3g} uic\nwrdata {wave_file} {vectors}\n"
    ngspice.run(ctx, name, body(ctx.vdd, r_release, v_release), control)
    path = ctx.workdir / wave_file
    if not path.exists():
        raise ngspice.SimulationError(f"no waveform file {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(SIGNALS) or data[-1, 0] < 0.99 * STOP:
        raise ngspice.SimulationError(f"waveform file {path} is incomplete")
    time = data[:, 0]
    return time, {signal: data[:, 2 * k + 1] for k, signal in enumerate(SIGNALS)}


def offset(time, waves, half):
    """Mean delay of each V0 rising edge after the R0 edge before it, and the edge count."""
    r_edges = crossings(time, waves["r0"], half, True)
    v_edges = crossings(time, waves["v0"], half, True)
    delays = [v - r_edges[r_edges <= v][-1] for v in v_edges if np.any(r_edges <= v)]
    return (float(np.mean(delays)) if delays else float("nan")), min(len(r_edges), len(v_edges))


def overlap_raised(time, waves, half):
    """Whether overlap goes high after the first R0 edge and SETTLE.

    While the R divider is held in reset the PFDs run on a half-low input, and at ss_hot that
    once held UP and DN high together for 1.3 ns, so overlap is judged only after the release.
    """
    r_edges = crossings(time, waves["r0"], half, True)
    if len(r_edges) == 0:
        raise ngspice.SimulationError("no R0 edge to open the overlap window")
    window = time > r_edges[0] + SETTLE
    return bool(np.any(waves["overlap"][window] > half))


def main():
    ctx = ngspice.from_environment(CELLS, __file__)
    half = ctx.vdd / 2
    r_release = FIRST_EDGE + PERIOD + RELEASE_PHASE

    # Released after R, every PFD sees an R edge first and all four pump up together,
    # which is an acquisition. Released one cycle before R, PFD0 and PFD90 meet their V
    # edge first while PFD180 and PFD270 wait for R, which is the second stable state.
    runs = {"aligned": r_release, "second_state": r_release - PERIOD}
    results = {}
    for name, v_release in runs.items():
        time, waves = simulate(ctx, f"false_lock_{name}", r_release, v_release)
        delay, edges = offset(time, waves, half)
        if edges < 3:
            raise ngspice.SimulationError(f"{name}: the quadrature dividers gave {edges} R0/V0 edges")
        results[name] = (time, waves, delay)

    # STATE CHECKS
    aligned_delay = results["aligned"][2]
    second_delay = results["second_state"][2]
    if not abs(aligned_delay) < 20e-12:
        raise ngspice.SimulationError(f"aligned run has V0 {aligned_delay * 1e12:.1f} ps from R0")
    if not abs(second_delay - PERIOD) < 100e-12:
        raise ngspice.SimulationError(f"second-state run has V0 {second_delay * 1e12:.1f} ps from R0")

    # FLAGS
    flagged = overlap_raised(*results["second_state"][:2], half)
    quiet = not overlap_raised(*results["aligned"][:2], half)

    print(f"overlap_flagged = {int(flagged)}")
    print(f"overlap_quiet = {int(quiet)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ngspice.SimulationError as error:
        print(f"false_lock: {error}", file=sys.stderr)
        sys.exit(1)
