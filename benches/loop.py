"""Whole transistor loop at N = 12, double-sampling mode: lock, static phase error, spur, power."""

import sys

import numpy as np

from benches import measure
from benches import ngspice

CELLS = ["ref_buffer", "quad_divider", "pfd", "pump_logic", "charge_pump",
         "loop_filter", "ring_vco", "feedback_divider", "bias_gen", "out_buffer"]
CORE = ngspice.ROOT / "spice" / "hueds_core.sp"

F_REF = 400e6
N = 12
TARGET = N * F_REF
CODE_NOMINAL = 33        # 16.5 uA per pump at Kvco = 3 GHz/V and N = 10
KVCO_NOMINAL = 3e9
RAMP = 5e-9              # supply and pins; BSIM-CMG at ff_cold stalls the time step on a 200 ps ramp
RELEASE = 36e-9          # after the bias start-up (about 30 ns); retimed on R0 inside the divider
ENABLE = 40e-9           # PFD enables rise; each retimed on its own R phase
SETTLE = 80e-9
STEP = 500e-12           # reference delay step, below 1.25 ns so only pump 1 acts
SETTLE_STEP = 200e-9     # the slowest closed-loop pole (about 29 ns) needs this for a 30 ppm hold
HOLD = 40e-9             # eight 200 MHz periods
T_STEP = ENABLE + SETTLE
T_STOP = T_STEP + SETTLE_STEP + HOLD
# 100 points a 4.8 GHz cycle; with 4 ps steps BSIM-CMG stalled the time step at tt after the
# reference step and at ff_cold after the PFD enable
MAX_STEP = 2e-12
LOAD = 40e-15
RING_RUN = 12e-9         # ten cycles of the slowest band at ss_hot after start-up

PROBES = ["ref_in", "vctrl", "clk_out", "clk_fb",
          "xcore.r0", "xcore.r90", "xcore.r180", "xcore.r270",
          "xcore.v0", "xcore.v90", "xcore.v180", "xcore.v270", "overlap"]


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def reference_edges(stop, step_time=None, step=0.0, period=1 / F_REF, first=1e-9):
    """Rising and falling edge times of the reference; edges at or after step_time move by step."""
    edges = []
    t = first
    level = 1
    while t < stop:
        shifted = t + (step if step_time is not None and t >= step_time else 0.0)
        edges.append((shifted, level))
        level ^= 1
        t += period / 2
    return edges


def pwl_clock(edges, vdd, transition=40e-12):
    # 40 ps 0-100% ramps, matching the specification's reference edge
    points = ["0 0"]
    level = 0.0
    for time, new in edges:
        points.append(f"{time:.6e} {level:.4f}")
        level = vdd * new
        points.append(f"{time + transition:.6e} {level:.4f}")
    return "PWL(" + " ".join(points) + ")"


def pwl_step(low_until, vdd, rising=True, transition=40e-12):
    if rising:
        return f"PWL(0 0 {low_until:.6e} 0 {low_until + transition:.6e} {vdd})"
    return f"PWL(0 0 {RAMP:.3e} {vdd} {low_until:.6e} {vdd} {low_until + transition:.6e} 0)"


def pin_sources(pins, vdd, ramp=None):
    """DC code pins through 1 kOhm, as the logic's outputs would drive them, rising with the supply."""
    lines = []
    for name, level in pins.items():
        value = f"{vdd * level:.4f}" if ramp is None else f"PWL(0 0 {ramp:.3e} {vdd * level:.4f})"
        lines.append(f"V{name} {name}_src 0 {value}")
        lines.append(f"R{name} {name}_src {name} 1k")
    return lines


def loop_body(vdd, band, code, vctrl_start, step_time=T_STEP, step=STEP, stop=T_STOP):
    n_sel = {8: (0, 0), 10: (1, 0), 12: (0, 1)}[N]
    pins = {f"band{k}": b for k, b in enumerate(bits(band, 4))}
    pins.update({f"pump_code{k}": b for k, b in enumerate(bits(code, 6))})
    pins.update({"pump_x2": 0, "pump2_en": 1, "n_sel0": n_sel[0], "n_sel1": n_sel[1],
                 "preset_en": 0, "preset_sel0": 0, "preset_sel1": 0})
    lines = [
        f".include {CORE}",
        "* SUPPLY",
        f"Vsupply vdd 0 PWL(0 0 {RAMP:.3e} {vdd})",
        "* REFERENCE, 100 Ohm source",
        f"Vref ref_src 0 {pwl_clock(reference_edges(stop, step_time, step), vdd)}",
        "Rref ref_src ref_in 100",
        "* CONTROL PINS",
        *pin_sources(pins, vdd, RAMP),
        f"Vfb_reset fb_reset_src 0 {pwl_step(RELEASE, vdd, rising=False)}",
        "Rfb_reset fb_reset_src fb_reset 1k",
    ]
    for k in range(4):
        lines.append(f"Vpfd_en{k} pfd_en{k}_src 0 {pwl_step(ENABLE, vdd)}")
        lines.append(f"Rpfd_en{k} pfd_en{k}_src pfd_en{k} 1k")
    lines += [
        "* CORE",
        "Xcore vdd 0 ref_in clk_out clk_ref clk_fb overlap band0 band1 band2 band3",
        "+ pump_code0 pump_code1 pump_code2 pump_code3 pump_code4 pump_code5 pump_x2",
        "+ pfd_en0 pfd_en1 pfd_en2 pfd_en3 pump2_en n_sel0 n_sel1 fb_reset",
        "+ preset_en preset_sel0 preset_sel1 vctrl hueds_core",
        "* LOADS",
        f"Cload clk_out 0 {LOAD}",
        "Cref_logic clk_ref 0 2f",
        "Cfb_logic clk_fb 0 2f",
        "Coverlap_logic overlap 0 2f",
        "* PRESET STATE",
        f".ic v(vctrl)={vctrl_start:.5f} v(xcore.xfilter.cz)={vctrl_start:.5f}",
    ]
    return "\n".join(lines)


def loop_control(stop=T_STOP):
    vectors = " ".join(f"v({p})" for p in PROBES)
    return "\n".join([
        f"save {vectors} i(vsupply)",
        f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata loop.dat {vectors} i(vsupply)",
    ])


def ring_sweep(ctx):
    """Frequency of every band at 0.5 VDD, and of the chosen band either side of it."""
    vdd = ctx.vdd
    body = [
        "Vsupply vdd 0 PWL(0 0 100p {vdd})",
        "Vctl vctl_src 0 {0.5*vdd}",
        "Rctl vctl_src vctrl 1k",
        f"Cctl vctrl 0 {{0.29p*cap_scale}}",
        *pin_sources({f"band{k}": 0 for k in range(4)}, vdd),
        "Xbias pb0 pb1 pb2 pb3 vrb vp35 vp50 vp65 vdd 0 bias_gen",
        "Xvco vctrl vrb band0 band1 band2 band3 ck ckb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring_vco",
        "Xdiv ck 0 vdd 0 r0 fb fbb qrst vdd 0 feedback_divider",
        "Vr0 r0 0 0",
        "Xout ckb clk_out vdd 0 out_buffer",
        f"Cload clk_out 0 {LOAD}",
    ]
    control = []
    for band in range(16):
        for k, b in enumerate(bits(band, 4)):
            control.append(f"alter vband{k} = {vdd * b:.4f}")
        control += [f"tran 1p {RING_RUN:.3e} 0 2p uic",
                    f"meas tran b{band}_t1 when v(ck)={vdd / 2:.4f} rise=4",
                    f"meas tran b{band}_t2 when v(ck)={vdd / 2:.4f} rise=9", "destroy all"]
    output = ngspice.run(ctx, "ring_bands", "\n".join(body), "\n".join(control))
    values = ngspice.measures(output, [f"b{b}_t{k}" for b in range(16) for k in (1, 2)])
    freq = np.array([5 / (values[f"b{b}_t2"] - values[f"b{b}_t1"]) for b in range(16)])
    band = int(np.argmin(np.abs(freq - TARGET)))

    control = [f"alter vband{k} = {vdd * b:.4f}" for k, b in enumerate(bits(band, 4))]
    points = (0.40, 0.60)
    for index, share in enumerate(points):
        control += [f"alter vctl = {share * vdd:.4f}", f"tran 1p {RING_RUN:.3e} 0 2p uic",
                    f"meas tran p{index}_t1 when v(ck)={vdd / 2:.4f} rise=10",
                    f"meas tran p{index}_t2 when v(ck)={vdd / 2:.4f} rise=20", "destroy all"]
    output = ngspice.run(ctx, "ring_gain", "\n".join(body), "\n".join(control))
    values = ngspice.measures(output, [f"p{i}_t{k}" for i in range(2) for k in (1, 2)])
    f_low, f_high = (10 / (values[f"p{i}_t2"] - values[f"p{i}_t1"]) for i in range(2))
    kvco = (f_high - f_low) / ((points[1] - points[0]) * vdd)
    if kvco <= 0:
        raise ngspice.SimulationError(f"ring gain not positive in band {band}: {kvco:.3e} Hz/V")
    vctrl = 0.5 * vdd + (TARGET - freq[band]) / kvco

    # one secant step from the linear estimate, against the bend of the tuning curve
    control = [f"alter vband{k} = {vdd * b:.4f}" for k, b in enumerate(bits(band, 4))]
    control += [f"alter vctl = {vctrl:.5f}", f"tran 1p {RING_RUN:.3e} 0 2p uic",
                f"meas tran q_t1 when v(ck)={vdd / 2:.4f} rise=10",
                f"meas tran q_t2 when v(ck)={vdd / 2:.4f} rise=20"]
    output = ngspice.run(ctx, "ring_point", "\n".join(body), "\n".join(control))
    values = ngspice.measures(output, ["q_t1", "q_t2"])
    vctrl += (TARGET - 10 / (values["q_t2"] - values["q_t1"])) / kvco
    return band, kvco, vctrl, freq


def pump_code(kvco):
    # bandwidth goes as Icp Kvco / N, so hold Icp Kvco / N at its nominal value
    code = round(CODE_NOMINAL * (KVCO_NOMINAL / kvco) * (N / 10))
    return int(min(63, max(8, code)))


def analyse(data_path, vdd, t_step=T_STEP, t_stop=T_STOP):
    data = measure.load_wrdata(data_path)
    time = data["time"]
    half = vdd / 2
    ref = [measure.crossings(time, data[f"v(xcore.r{k})"], half, "rise") for k in (0, 90, 180, 270)]
    fb = [measure.crossings(time, data[f"v(xcore.v{k})"], half, "rise") for k in (0, 90, 180, 270)]
    start, stop = t_stop - HOLD, t_stop
    ref_clock = measure.crossings(time, data["v(ref_in)"], half, "rise")
    fb_clock = measure.crossings(time, data["v(clk_fb)"], half, "rise")
    locked, drift, missing = measure.lock_check(ref_clock, fb_clock, start, stop)
    signed = measure.static_phase_error(ref, fb, start, stop)
    out_edges = measure.crossings(time, data["v(clk_out)"], half, "rise")
    worst, _ = measure.spur_dbc(out_edges, start, stop)
    power = measure.mean_power(time, data["i(vsupply)"], vdd, start, stop)
    return {
        "locked": int(bool(locked)),
        "drift_ps": drift * 1e12,
        "missing_cycles": missing,
        "spe_ps": measure.spe_figure(signed) * 1e12,
        "spe_signed_ps": signed * 1e12,
        "spur_dbc": worst,
        "power_mw": power * 1e3,
    }


def main():
    ctx = ngspice.from_environment(CELLS, __file__)
    band, kvco, vctrl, _ = ring_sweep(ctx)
    code = pump_code(kvco)
    ngspice.run(ctx, "loop", loop_body(ctx.vdd, band, code, vctrl), loop_control())
    figures = analyse(ctx.workdir / "loop.dat", ctx.vdd)
    print(f"band = {band}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"vctrl_preset = {vctrl:.4f}")
    print(f"pump_code = {code}")
    for key in ("locked", "spe_ps", "spur_dbc", "power_mw", "drift_ps", "missing_cycles"):
        print(f"{key} = {figures[key]:.4f}" if isinstance(figures[key], float) else f"{key} = {figures[key]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
