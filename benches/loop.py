"""Loop at N = 12, double-sampling mode: a settling run with the ring and feedback divider fitted
as behavioural blocks, then ten reference cycles with every block on transistors."""

import re
import sys

import numpy as np

from benches import measure
from benches import ngspice
from benches import osc

CELLS = ["ref_buffer", "quad_divider", "pfd", "pump_logic", "charge_pump",
         "loop_filter", "ring_vco", "feedback_divider", "bias_gen", "out_buffer"]
CORE = ngspice.ROOT / "spice" / "hueds_core.sp"

F_REF = 400e6
N = 12
TARGET = N * F_REF
EDGE_GAIN = 40           # tanh gain on the unit oscillator state, about 20 ps clk_fb edges
CODE_NOMINAL = 33        # mid-range, 24.75 uA per pump at Kvco = 7.5 GHz/V and N = 10
UNIT_CURRENT = 0.75e-6   # a code step at 0.7 V and nominal R; bias_gen sets it as 0.5 VDD over R
GAIN_LOW, GAIN_HIGH = 0.5, 2.0   # measured detector and pump gain against four pulses of code x unit
KVCO_NOMINAL = 7.5e9     # measured ring gain about the lock point at tt, 6.7 to 8.4 GHz/V over the corners
LOAD = 40e-15

# RING FIT
FIT_LEVELS = (0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70)   # shares of VDD
FIT_STEPS = 2
FIT_RESOLUTION = 2e-6    # V; a secant step below this is within 0.005% of the target at 8 GHz/V
GAIN_SPAN = 0.2          # share of VDD about the lock voltage over which the trim's gain is taken
FIT_PERIODS = 10

# RUN PLAN
# Both runs start with the supply up, the detector, pumps, filter and bias at their operating point
# and vctrl and Cz at the ring's lock voltage, so the loop starts on frequency. The reference then steps once,
# between the divider's release and the PFD enables, to set the phase error that the loop corrects.
FIRST_EDGE = 1e-9
RELEASE = 2.25e-9        # a falling reference edge, half a period from the R0 edge that retimes it
STEP_TIME = 6.5e-9       # after the R0 edge that retimes the release, at 3.5 or 6 ns
STEP_SPREAD = 4          # edges, so that no reference half-period shrinks below 1 ns
ENABLE = 12e-9           # each PFD takes it on its own R falling edge
PRE_STOP = 16e-9
PRE_WINDOW = 7.5e-9      # every V phase has an edge between two R edges in it
START_ERROR = 80e-12     # V late by this much at the enable
STEP_LIMIT = 1.25e-9
# The R Cz tail sets the settling: 3.6 time constants hold 30 ppm after a 170 ps error at ss_hot
SETTLE_TAUS = 3.6
SETTLE_MIN = 120e-9
HOLD = 40e-9             # eight 200 MHz periods
CYCLES = 10              # reference cycles of the transistor run after the enable
TRANSISTOR_ERROR = 40e-12
TRANSISTOR_STOP = ENABLE + 2.5e-9 + CYCLES / F_REF + 0.3e-9
# BSIM-CMG stalls the time step at 5 ps after a reference edge at ff_cold, and at tt on the
# first UP and DN pulse pair of the steered pumps
SETTLE_MAX_STEP = {"ff": 3e-12, "tt": 4e-12, "ss": 4e-12}
# 100 points a 4.8 GHz cycle; 4 ps steps stalled BSIM-CMG after the PFD enable at ff_cold
TRANSISTOR_MAX_STEP = 2e-12

PROBES = ["ref_in", "vctrl", "xcore.xfilter.cz", "clk_fb",
          "xcore.r0", "xcore.r90", "xcore.r180", "xcore.r270",
          "xcore.v0", "xcore.v90", "xcore.v180", "xcore.v270", "overlap"]
PHASES = (0, 90, 180, 270)


# STIMULUS

def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def reference_edges(stop, step_time=None, step=0.0, period=1 / F_REF, first=FIRST_EDGE, spread=1):
    """Rising and falling edge times of the reference; edges from step_time on move by step,
    reached in equal parts over the first spread of them."""
    if spread < 1:
        raise ValueError("a step is spread over one edge or more")
    edges = []
    t = first
    level = 1
    moved = 0
    while t < stop:
        if step_time is not None and t >= step_time:
            moved += 1
        edges.append((t + step * min(moved, spread) / spread, level))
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


def pwl_step(at, vdd, rising=True, transition=40e-12):
    start, end = (0, vdd) if rising else (vdd, 0)
    return f"PWL(0 {start} {at:.6e} {start} {at + transition:.6e} {end})"


def pin_sources(pins, vdd):
    """DC code pins through 1 kOhm, as the logic's outputs would drive them."""
    lines = []
    for name, level in pins.items():
        lines.append(f"V{name} {name}_src 0 {vdd * level:.4f}")
        lines.append(f"R{name} {name}_src {name} 1k")
    return lines


def unit_current(ctx):
    return UNIT_CURRENT * (ctx.vdd / 0.7) / ctx.param("res_scale")


def pump_code(kvco):
    # bandwidth goes as Icp Kvco / N, so hold Icp Kvco / N at its nominal value
    code = round(CODE_NOMINAL * (KVCO_NOMINAL / kvco) * (N / 10))
    return int(min(63, max(8, code)))


def reference_step(free_error, target):
    """Delay of the reference that turns the free-running phase error into the target."""
    step = free_error - target
    if abs(step) > STEP_LIMIT:
        raise ngspice.SimulationError(f"free-running phase error {free_error * 1e12:.0f} ps needs a "
                                      f"reference step of {step * 1e12:.0f} ps")
    return step


# RING FIT

def ring_frequencies(ctx, name, points, periods):
    """Frequency of the transistor ring, with its real loads, at each (band, control voltage)."""
    vdd = ctx.vdd
    snapshot = " ".join(f"v({node})={level}" for node, level in ring_snapshot(vdd).items())
    body = osc.circuit(ctx) + f".ic {snapshot}\n"
    control = []
    for index, (band, level) in enumerate(points):
        period = osc.period_guess(ctx, band)
        settle = 3 * period
        stop = settle + (periods + 1.5) * period
        control += osc.band_code(ctx, band)
        control += [
            f"alter vcontrol dc={level:.6f}",
            f"alter cfilter ic={level:.6f}",
            f"tran {osc.time_step(period):.4g} {stop:.4g} uic",
            f"meas tran first_{index} when v(ph0)={vdd / 2} rise=1 td={settle:.4g}",
            f"meas tran last_{index} when v(ph0)={vdd / 2} rise={periods + 1} td={settle:.4g}",
        ]
    log = ngspice.run(ctx, name, body, "\n".join(control))
    found = ngspice.measures(log, [f"{edge}_{k}" for k in range(len(points)) for edge in ("first", "last")])
    return np.array([periods / (found[f"last_{k}"] - found[f"first_{k}"]) for k in range(len(points))])


def lock_voltage(volts, freqs, target=TARGET):
    """Control voltage at which the piecewise-linear table reaches the target."""
    volts, freqs = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
    if volts.size < 2 or np.any(np.diff(volts) <= 0):
        raise ValueError("table voltages must rise")
    if np.any(np.diff(freqs) <= 0):
        raise ValueError("ring frequency does not rise with vctrl over the table")
    if not freqs[0] <= target <= freqs[-1]:
        raise ValueError(f"{target / 1e9:.3f} GHz lies outside the table's "
                         f"{freqs[0] / 1e9:.3f} to {freqs[-1] / 1e9:.3f} GHz")
    return float(np.interp(target, freqs, volts))


def gain_about(volts, freqs, centre, span):
    """Mean ring gain over centre +- span/2, from the table."""
    low, high = np.interp([centre - span / 2, centre + span / 2], volts, freqs)
    return float((high - low) / span)


def ring_fit(ctx):
    """Band, control table and lock voltage of the ring at this corner."""
    vdd = ctx.vdd
    at_middle = ring_frequencies(ctx, "ring_bands", [(band, 0.5 * vdd) for band in osc.BANDS], 4)
    band = int(np.argmin(np.abs(at_middle - TARGET)))
    volts = [share * vdd for share in FIT_LEVELS]
    freqs = list(ring_frequencies(ctx, "ring_table", [(band, v) for v in volts], FIT_PERIODS))
    # two secant steps from the coarse table, so that a measured point lies within a few
    # hundredths of a percent of the target; the tuning curve bends too much for 35 mV spacing
    guess = lock_voltage(volts, freqs)
    slope = np.interp(guess, volts[1:], np.diff(freqs) / np.diff(volts))
    for step in range(FIT_STEPS):
        freq = ring_frequencies(ctx, f"ring_secant{step}", [(band, guess)], FIT_PERIODS)[0]
        volts.append(guess)
        freqs.append(freq)
        order = np.argsort(volts)
        volts, freqs = [volts[k] for k in order], [freqs[k] for k in order]
        if step:
            slope = (freq - last[1]) / (guess - last[0])
        last = (guess, freq)
        guess = guess + (TARGET - freq) / slope
        if abs(guess - last[0]) < FIT_RESOLUTION:
            break
    if np.any(np.diff(volts) <= 0):
        raise ngspice.SimulationError("secant points repeat a table voltage")
    vctrl = lock_voltage(volts, freqs)
    return band, np.array(volts), np.array(freqs), vctrl, gain_about(volts, freqs, vctrl, GAIN_SPAN * vdd)


# BIAS OPERATING POINT

def subckt_nodes(text, name):
    """Internal nodes and ports of a subcircuit, from its device lines."""
    match = re.search(rf"^\.subckt {name}\s+(.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ngspice.SimulationError(f"no .subckt {name}")
    ports = match.group(1).split()
    nodes = set()
    for line in match.group(2).splitlines():
        fields = line.split(";")[0].split()
        if not fields or line.startswith("*"):
            continue
        count = 4 if fields[0][0] in "Nn" else 2
        nodes.update(fields[1:1 + count])
    return ports, sorted(nodes - {"vdd", "vss", "0"})


QUIET_CELLS = ("pfd", "pump_logic", "charge_pump", "loop_filter", "bias_gen")
RING_CELLS = ("ring_vco", "feedback_divider", "out_buffer")


def core_instances(cells):
    """Instance lines of hueds_core (continuations joined) whose cell is in cells."""
    text = re.sub(r"\n\+", " ", CORE.read_text())
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    return [fields for fields in lines if fields[-1] in cells]


def ring_snapshot(vdd):
    """Node levels of a running ring, so that it starts at once with the supply up."""
    return {f"ph{m}": vdd if m in (0, 5, 6, 7) else 0.0 for m in range(8)}


def operating_state(ctx, code, vctrl, vcz=None, band=None):
    """Node voltages of the core at its operating point, PFDs off and the feedback divider reset.

    Without band, the detector, pumps, filter and bias, for the settling run. With band, also the
    ring held at its start snapshot, the divider and the output buffer, for the transistor run.
    The pump mirrors charge their large gates from half-microamp bits, and a start from zero
    glitches UP and DN, so from zero they take 15 to 25 ns to conduct, which the loop runs
    would otherwise spend idle or pumping wrong. The runs hold these values with .ic in their
    own operating point, which at ff_cold does not converge for the whole core without them.
    """
    netlist = ctx.netlist.read_text()
    vdd = ctx.vdd
    instances = core_instances(QUIET_CELLS if band is None else QUIET_CELLS + RING_CELLS)
    driven = {"vss": 0.0, "pump_x2": 0.0, "pump2_en": vdd, "preset_en": 0.0, "preset_sel0": 0.0,
              "preset_sel1": 0.0, "vctrl": vctrl}
    driven.update({f"pfd_en{k}": 0.0 for k in range(4)})
    driven.update({f"pump_code{k}": vdd * bit for k, bit in enumerate(bits(code, 6))})
    driven.update({f"{side}{phase}": 0.0 for side in "rv" for phase in PHASES})
    if band is not None:
        n_sel = {8: (0, 0), 10: (1, 0), 12: (0, 1)}[N]
        driven.update({"fb_reset": vdd, "n_sel0": vdd * n_sel[0], "n_sel1": vdd * n_sel[1]})
        driven.update({f"band{k}": vdd * bit for k, bit in enumerate(bits(band, 4))})
        driven.update(ring_snapshot(vdd))
    lines = [".options method=gear", f"Vsupply vdd 0 PWL(0 0 20n {vdd})"]
    for net, level in driven.items():
        ramp = f"PWL(0 0 20n {level:.5f})" if net != "vctrl" else f"{level:.5f}"
        lines.append(f"V{net} {net} 0 {ramp}")
    lines += [" ".join(fields) for fields in instances]

    # a net that is a port of hueds_core is named as the deck's own net
    core_ports = set(re.search(r"^\.subckt hueds_core (.*)$", re.sub(r"\n\+", " ", CORE.read_text()),
                               re.MULTILINE).group(1).split())
    probes = {}
    for fields in instances:
        ports, nodes = subckt_nodes(netlist, fields[-1])
        name = fields[0].lower()
        for node in nodes:
            if node not in ports:
                probes[f"xcore.{name}.{node}"] = f"{name}.{node}"
        for net in fields[1:-1]:
            if net not in driven and net != "vdd":
                probes[net if net in core_ports else f"xcore.{net}"] = net
    names = {core: re.sub(r"\W", "_", f"op_{probe}") for core, probe in probes.items()}
    control = ["tran 50p 150n 0 50p uic"]
    control += [f"meas tran {names[core]} find v({probe}) at=150n" for core, probe in probes.items()]
    name = "operating_point" if band is None else "operating_point_core"
    log = ngspice.run(ctx, name, "\n".join(lines), "\n".join(control))
    found = ngspice.measures(log, list(names.values()))
    state = {core: found[name] for core, name in names.items()}
    state["xcore.xfilter.cz"] = vctrl if vcz is None else vcz
    state["vctrl"] = vctrl
    return state


# FITTED OSCILLATOR AND DIVIDER

def fitted_blocks(volts, freqs, vdd, n=N):
    """ring_vco and feedback_divider as behavioural blocks with the ports of the cells.

    The oscillator and the divide-by-N are one quadrature oscillator at the divided frequency,
    whose phase integrates the fitted ring frequency over vctrl; ck carries its in-phase state.
    """
    table = ", ".join(f"{v:.6f}, {f:.6e}" for v, f in zip(volts, freqs))
    omega = f"{2 * np.pi / n:.9f} * pwl(v(vctrl), {table})"
    outputs = "\n".join(f"R{node} {node} vss 1meg" for node in ["ckb"] + [f"ph{k}" for k in range(8)])
    return f"""
* FITTED OSCILLATOR AND DIVIDE-BY-{n}
* dck/dt = -w quad and dquad/dt = w ck, with w = 2 pi f(vctrl) / {n}, on 1 pF each
.subckt ring_vco_fit vctrl vrb band0 band1 band2 band3 ck ckb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
Cck ck vss 1p
Cquad quad vss 1p
Bck vss ck I = -1p * {omega} * v(quad)
Bquad vss quad I = 1p * {omega} * v(ck)
{outputs}
.ends ring_vco_fit

* DIVIDED CLOCK AND RELEASE
* The quadrature divider leaves reset on the first R0 rising edge after fb_reset has fallen.
.subckt feedback_divider_fit ck n_sel0 n_sel1 fb_reset r0 fb fbb qrst vdd vss
Bfb fb_drive vss V = {vdd / 2:.4f} * (1 + tanh({EDGE_GAIN} * v(ck)))
Bfbb fbb_drive vss V = {vdd / 2:.4f} * (1 - tanh({EDGE_GAIN} * v(ck)))
Rfb fb_drive fb 100
Rfbb fbb_drive fbb 100
Ain [fb_reset r0] [reset_d r0_d] input_bridge
Alow low pulldown
Arun reset_d r0_d low low run_n run retime
Aout [run_n] [qrst_drive] output_bridge
Rqrst qrst_drive qrst 100
Rsel0 n_sel0 vss 1meg
Rsel1 n_sel1 vss 1meg
.model input_bridge adc_bridge(in_low={0.49 * vdd:.4f} in_high={0.51 * vdd:.4f} rise_delay=1e-12 fall_delay=1e-12)
.model output_bridge dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={0.5 * vdd:.4f} t_rise=15e-12 t_fall=15e-12)
.model pulldown d_pulldown
.model retime d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=10e-12 fall_delay=10e-12)
.ends feedback_divider_fit
"""


def settling_core():
    """hueds_core with the fitted oscillator and divider, and without the output buffer."""
    text = CORE.read_text()
    text = text.replace(".subckt hueds_core ", ".subckt hueds_core_fit ")
    text = text.replace(".ends hueds_core", ".ends hueds_core_fit")
    text = re.sub(r"\bring_vco$", "ring_vco_fit", text, flags=re.MULTILINE)
    text = re.sub(r"\bfeedback_divider$", "feedback_divider_fit", text, flags=re.MULTILINE)
    kept = [line for line in text.splitlines()
            if not re.match(r"^(Xout|Cw_ck|Cw_ckb|Cw_clk_out)\b", line)]
    text = "\n".join(kept)
    for cell in ("ring_vco_fit", "feedback_divider_fit"):
        if cell not in text:
            raise ngspice.SimulationError(f"hueds_core has no instance to replace with {cell}")
    return text + "\n"


# DECKS

def loop_body(ctx, band, code, vctrl, state, step, enable, stop, fitted=None):
    vdd = ctx.vdd
    n_sel = {8: (0, 0), 10: (1, 0), 12: (0, 1)}[N]
    pins = {f"band{k}": b for k, b in enumerate(bits(band, 4))}
    pins.update({f"pump_code{k}": b for k, b in enumerate(bits(code, 6))})
    pins.update({"pump_x2": 0, "pump2_en": 1, "n_sel0": n_sel[0], "n_sel1": n_sel[1],
                 "preset_en": 0, "preset_sel0": 0, "preset_sel1": 0})
    core = "hueds_core_fit" if fitted else "hueds_core"
    lines = [fitted if fitted else f".include {CORE}",
             "* SUPPLY",
             f"Vsupply vdd 0 {vdd}",
             "* REFERENCE, 100 Ohm source",
             f"Vref ref_src 0 {pwl_clock(reference_edges(stop, STEP_TIME, step, spread=STEP_SPREAD), vdd)}",
             "Rref ref_src ref_in 100",
             "* CONTROL PINS",
             *pin_sources(pins, vdd),
             f"Vfb_reset fb_reset_src 0 {pwl_step(RELEASE, vdd, rising=False)}",
             "Rfb_reset fb_reset_src fb_reset 1k"]
    for k in range(4):
        level = pwl_step(enable, vdd) if enable else "0"
        lines += [f"Vpfd_en{k} pfd_en{k}_src 0 {level}", f"Rpfd_en{k} pfd_en{k}_src pfd_en{k} 1k"]
    lines += [
        "* CORE",
        "Xcore vdd 0 ref_in clk_out clk_ref clk_fb overlap band0 band1 band2 band3",
        "+ pump_code0 pump_code1 pump_code2 pump_code3 pump_code4 pump_code5 pump_x2",
        "+ pfd_en0 pfd_en1 pfd_en2 pfd_en3 pump2_en n_sel0 n_sel1 fb_reset",
        f"+ preset_en preset_sel0 preset_sel1 vctrl {core}",
        "* LOADS",
        "Cref_logic clk_ref 0 2f",
        "Cfb_logic clk_fb 0 2f",
        "Coverlap_logic overlap 0 2f",
    ]
    lines.append("Rclk_out clk_out 0 1meg" if fitted else f"Cload clk_out 0 {LOAD}")
    # .ic holds these nodes in the operating point, so every device starts with its own charge;
    # with uic the device charges of the OSDI models start at zero and the first step kicks the
    # pump mirrors off their bias
    state = {"vctrl": vctrl, **state}
    if fitted:
        state.update({"xcore.ck": 1.0, "xcore.xvco.quad": 0.0})
    else:
        state.update({f"xcore.{node}": level for node, level in ring_snapshot(vdd).items()})
    lines.append("* START STATE")
    lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in state.items()))
    return "\n".join(lines)


def loop_control(stop, max_step, data_file, extra=()):
    probes = list(PROBES) + list(extra)
    vectors = " ".join(f"v({p})" for p in probes)
    return "\n".join([
        f"save {vectors} i(vsupply)",
        f"tran 1p {stop:.6e} 0 {max_step:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} {vectors} i(vsupply)",
    ])


# MEASUREMENT

def detector_edges(data, vdd):
    time = data["time"]
    ref = [measure.crossings(time, data[f"v(xcore.r{k})"], vdd / 2, "rise") for k in PHASES]
    fb = [measure.crossings(time, data[f"v(xcore.v{k})"], vdd / 2, "rise") for k in PHASES]
    return ref, fb


def free_error(data, vdd, start, stop):
    """Mean phase error of the four detectors while the PFDs are off."""
    ref, fb = detector_edges(data, vdd)
    return measure.static_phase_error(ref, fb, start, stop)


def oscillator_crossings(time, vctrl, volts, freqs):
    """Rising-edge times of the fitted oscillator, its phase integrated over vctrl."""
    frequency = np.interp(vctrl, volts, freqs)
    cycles = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    whole = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles, time)


def settling_figures(data, vdd, volts, freqs):
    time = data["time"]
    start, stop = time[-1] - HOLD, time[-1]
    ref, fb = detector_edges(data, vdd)
    ref_clock = measure.crossings(time, data["v(ref_in)"], vdd / 2, "rise")
    fb_clock = measure.crossings(time, data["v(clk_fb)"], vdd / 2, "rise")
    locked, drift, missing = measure.lock_check(ref_clock, fb_clock, start, stop)
    signed = measure.static_phase_error(ref, fb, start, stop)
    edges = oscillator_crossings(time, data["v(vctrl)"], volts, freqs)
    spur, _ = measure.spur_dbc(edges, start, stop)
    window = (time >= start) & (time < stop)
    return {
        "locked": int(bool(locked)), "drift_ps": drift * 1e12, "missing_cycles": missing,
        "spe_signed_ps": signed * 1e12, "spur_dbc": spur,
        "vctrl": float(np.mean(data["v(vctrl)"][window])),
        "cz": float(np.mean(data["v(xcore.xfilter.cz)"][window])),
    }


def filter_values(netlist):
    """Nominal R, Cz and Cp of loop_filter, before res_scale and cap_scale."""
    units = {"": 1.0, "k": 1e3, "p": 1e-12, "f": 1e-15}
    values = []
    for pattern in (r"^R\w* vctrl cz \{([\d.]+)([kpf]?)\*res_scale\}",
                    r"^C\w* cz vss \{([\d.]+)([kpf]?)\*cap_scale\}",
                    r"^C\w* vctrl vss \{([\d.]+)([kpf]?)\*cap_scale\}"):
        found = re.findall(pattern, netlist, re.MULTILINE)
        if len(found) != 1:
            raise ngspice.SimulationError(f"loop_filter has {len(found)} lines like {pattern}")
        number, unit = found[0]
        values.append(float(number) * units[unit])
    return tuple(values)


def settle_time(netlist, res_scale, cap_scale):
    resistance, cz, _ = filter_values(netlist)
    return max(SETTLE_MIN, SETTLE_TAUS * resistance * cz * res_scale * cap_scale)


def filter_charge(data, cz, cp):
    """Charge on the loop filter, Cz at its node and Cp at vctrl, with their scale applied."""
    return cz * data["v(xcore.xfilter.cz)"] + cp * data["v(vctrl)"]


def balance_point(errors, charges):
    """Phase error at which the net pump charge per period crosses zero, and the fit's slope."""
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if errors.size < 3 or errors.shape != charges.shape:
        raise ValueError("need three or more periods of phase error and charge")
    if np.ptp(errors) <= 0:
        raise ValueError("phase error did not move, so no balance point")
    slope, offset = np.polyfit(errors, charges, 1)
    if slope == 0:
        raise ValueError("charge does not depend on the phase error")
    return -offset / slope, slope


def correction_ratio(slope, pump_current, period):
    """Filter charge rate per second of phase error against four pump pulses a period."""
    if pump_current <= 0 or period <= 0:
        raise ValueError("pump current and period must be positive")
    return slope / (len(PHASES) * pump_current / period)


def transistor_figures(data, vdd, capacitors, pump_current):
    """Count, sign and size of the correction, balance point, spur and power of the ten cycles."""
    time = data["time"]
    ref, fb = detector_edges(data, vdd)
    period = 2 / F_REF
    start = ENABLE + 2.5e-9          # every PFD has taken its enable
    stop = TRANSISTOR_STOP
    ref_clock = measure.crossings(time, data["v(ref_in)"], vdd / 2, "rise")
    fb_clock = measure.crossings(time, data["v(clk_fb)"], vdd / 2, "rise")
    counted = measure.in_window(fb_clock, start, stop).size
    expected = measure.in_window(ref_clock, start, stop).size
    long_periods = int(np.count_nonzero(np.diff(measure.in_window(fb_clock, start, stop)) > 1.5 / F_REF))

    # one phase error and one filter charge per 200 MHz period, averaged over the four detectors
    marks = np.arange(start, stop - period + 1e-15, period)
    errors, charges = [], []
    charge = filter_charge(data, *capacitors)
    for mark in marks:
        errors.append(measure.static_phase_error(ref, fb, mark, mark + period))
        before, after = np.interp([mark, mark + period], time, charge)
        charges.append((after - before) / period)
    errors, charges = np.array(errors), np.array(charges)
    balance, slope = balance_point(errors, charges)

    # A late V must speed the ring up, so the filter gains charge at four pump pulses a period.
    # The slope is read against the phase error itself, so a small frequency error left between
    # the fitted and the transistor ring does not hide it.
    gain_ratio = correction_ratio(slope, pump_current, period)
    corrected = GAIN_LOW < gain_ratio < GAIN_HIGH

    window = (marks[-1] - 3 * period, marks[-1] + period)
    out = measure.crossings(time, data["v(clk_out)"], vdd / 2, "rise")
    spur, _ = measure.spur_dbc(out, *window, trend=3)
    power = measure.mean_power(time, data["i(vsupply)"], vdd, *window)
    return {
        "count_ok": int(counted == expected and long_periods == 0),
        "corrected": int(bool(corrected)), "gain_ratio": gain_ratio,
        "spe_signed_ps": balance * 1e12,
        "start_error_ps": errors[0] * 1e12, "end_error_ps": errors[-1] * 1e12,
        "spur_dbc": spur, "power_mw": power * 1e3,
    }


# RUNS

def run_loop(ctx, name, band, code, vctrl, state, target, fitted=None):
    """Free-running run to read the release phase, then the run from the stepped reference."""
    pre = loop_body(ctx, band, code, vctrl, state, 0.0, None, PRE_STOP, fitted)
    max_step = SETTLE_MAX_STEP[ctx.corner["process"]] if fitted else TRANSISTOR_MAX_STEP
    ngspice.run(ctx, f"{name}_free", pre, loop_control(PRE_STOP, max_step, f"{name}_free.dat"))
    data = measure.load_wrdata(ctx.workdir / f"{name}_free.dat")
    free = free_error(data, ctx.vdd, PRE_STOP - PRE_WINDOW, PRE_STOP)
    step = reference_step(free, target)
    stop = ENABLE + settle_time(ctx.netlist.read_text(), ctx.param("res_scale"), ctx.param("cap_scale")) + HOLD \
        if fitted else TRANSISTOR_STOP
    extra = [] if fitted else ["clk_out"]
    body = loop_body(ctx, band, code, vctrl, state, step, ENABLE, stop, fitted)
    ngspice.run(ctx, name, body, loop_control(stop, max_step, f"{name}.dat", extra))
    return measure.load_wrdata(ctx.workdir / f"{name}.dat"), free, step


def main():
    ctx = ngspice.from_environment(CELLS, __file__)
    band, volts, freqs, vctrl, kvco = ring_fit(ctx)
    code = pump_code(kvco)
    state = operating_state(ctx, code, vctrl)

    fitted = fitted_blocks(volts, freqs, ctx.vdd) + settling_core()
    data, free, step = run_loop(ctx, "settling", band, code, vctrl, state, START_ERROR, fitted)
    settling = settling_figures(data, ctx.vdd, volts, freqs)

    target = settling["spe_signed_ps"] * 1e-12 + TRANSISTOR_ERROR
    state = operating_state(ctx, code, settling["vctrl"], settling["cz"], band)
    data, free_tr, step_tr = run_loop(ctx, "transistor", band, code, settling["vctrl"], state, target)
    _, cz, cp = filter_values(ctx.netlist.read_text())
    capacitors = (cz * ctx.param("cap_scale"), cp * ctx.param("cap_scale"))
    transistor = transistor_figures(data, ctx.vdd, capacitors, code * unit_current(ctx))

    locked = settling["locked"] and transistor["count_ok"] and transistor["corrected"]
    spe = max(abs(settling["spe_signed_ps"]), abs(transistor["spe_signed_ps"]))
    figures = {
        "band": band, "kvco_ghz_per_v": kvco / 1e9, "vctrl_preset": vctrl, "pump_code": code,
        "settling_free_error_ps": free * 1e12, "settling_step_ps": step * 1e12,
        "settling_locked": settling["locked"], "settling_drift_ps": settling["drift_ps"],
        "settling_missing_cycles": settling["missing_cycles"],
        "settling_spe_ps": settling["spe_signed_ps"], "settling_spur_dbc": settling["spur_dbc"],
        "transistor_free_error_ps": free_tr * 1e12, "transistor_step_ps": step_tr * 1e12,
        "transistor_start_error_ps": transistor["start_error_ps"],
        "transistor_end_error_ps": transistor["end_error_ps"],
        "transistor_count_ok": transistor["count_ok"], "transistor_corrected": transistor["corrected"],
        "transistor_gain_ratio": transistor["gain_ratio"],
        "transistor_spe_ps": transistor["spe_signed_ps"], "transistor_spur_dbc": transistor["spur_dbc"],
        "locked": int(bool(locked)), "spe_ps": spe,
        "spur_dbc": max(settling["spur_dbc"], transistor["spur_dbc"]),
        "power_mw": transistor["power_mw"],
    }
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
