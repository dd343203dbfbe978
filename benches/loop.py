"""Loop at N = 12, double-sampling mode: ten reference cycles with every block on transistors, then
a settling run with the ring and feedback divider fitted as behavioural blocks, both with one
mismatch draw on the clock path and pumps, and the loop model against both."""

import re
import sys

import numpy as np

from benches import blocks
from benches import loop_compare
from benches import measure
from benches import mismatch
from benches import ngspice
from benches import osc
from model import linear
from model import loop as model_loop
from benches.blocks import filter_values, ring_frequencies, ring_snapshot

CELLS = ["ref_buffer", "quad_divider", "pfd", "pump_logic", "charge_pump",
         "loop_filter", "ring_vco", "feedback_divider", "bias_gen", "out_buffer"]
CORE = ngspice.ROOT / "spice" / "hueds_core.sp"

F_REF = 400e6
N = 12
TARGET = N * F_REF
EDGE_GAIN = 40           # tanh gain on the unit oscillator state, about 20 ps clk_fb edges
UNIT_CURRENT = 0.75e-6   # a code step at 0.7 V and nominal R; bias_gen sets it as 0.5 VDD over R
MODE = 2                 # double-sampling
GAIN_TOLERANCE = 0.15    # transistor correction against the model's own pulse gain
# The gain windows alone: the model bench reads the same windows first and then the outer points,
# so both benches print the same gain at the same code and hold.
PULSE_DELAYS = blocks.PULSE_GAIN_DELAYS
LOAD = 40e-15

# RING FIT
# The trim's gain fit counts at 0.35 and 0.65 VDD, and the loop stays within a few mV of its lock
# voltage near 0.5 VDD at every corner, so the table holds those two levels and three about the middle.
FIT_LEVELS = (0.35, 0.45, 0.50, 0.55, 0.65)   # shares of VDD
FIT_STEPS = 2
FIT_RESOLUTION = 2e-6    # V; a secant step below this is within 0.005% of the target at 8 GHz/V
GAIN_SPAN = 0.2          # share of VDD about the lock voltage over which the trim's gain is taken
LOCAL_SPAN = 0.05        # share of VDD about the hold's vctrl for the ripple's oscillator gain
FIT_PERIODS = 6
BAND_PERIODS = 4         # periods of each band read at 0.5 VDD in the band search

# RUN PLAN
# Both runs start with the supply up and the detector, pumps, filter and bias at their operating
# point. The transistor run starts with vctrl and Cz at the ring's lock voltage, so the loop starts on
# frequency, and the settling run a fraction of a mV off it (SETTLING START). The reference then steps
# once, between the divider's release and the PFD enables, to set the phase error that the loop
# corrects. The transistor run comes first, so that its balance point places the settling run's start.
# The divider leaves reset on the first R0 edge (1.06 ns), 0.6 ns after fb_reset falls, so that the
# step and the enable come 5 ns earlier than after the second one.
FIRST_EDGE = 1e-9
RELEASE = 0.4e-9
STEP_TIME = 1.5e-9       # after the R0 edge that retimes the release
STEP_SPREAD = 4          # edges, so that no reference half-period shrinks below 1 ns
ENABLE = 7e-9            # each PFD takes it on its own R falling edge
PRE_STOP = 10.5e-9
PRE_WINDOW = 9.5e-9      # two edges of every R and V phase, from the first R0 edge on
RING_WINDOW = 7.5e-9     # at the end of it, the ring frequency from clk_fb past its first edges
START_ERROR = 30e-12     # V late by this much beyond the transistor run's balance point
STEP_LIMIT = 1.25e-9
# The model's own settling runs three R Cz time constants (at least 120 ns) before its settled mean
SETTLE_TAUS = 3.0
SETTLE_MIN = 120e-9
HOLD = 40e-9             # eight 200 MHz periods

# SETTLING START
# A phase step from the settled vctrl and Cz leaves a tail at the R Cz pole, which took the hold
# to 3 R Cz after the enable. vctrl and Cz start off the lock voltage by the offset for which the
# model, fitted in the same bench run, leaves that pole out of its response to the start error, so
# the error decays at the fast poles alone. The share of the slow pole is the model's mean error
# over periods 12 to 20 after the enable, which is linear in the offset.
PERIOD = 2 / F_REF       # 200 MHz, one comparison of every detector
SLOW_PERIODS = (12, 20)
PROBE_OFFSET = 1e-3      # V
MODEL_PERIODS = 80
SETTLED_PERIODS = 8      # the model's settled mean, at the end of its run
SETTLE_RESIDUAL = 0.5e-12  # drift and bend in the hold then at most a few tenths of their limits
SETTLE_MARGIN = 1        # period, for the enable's own spread over the detectors
# The offset cancels the R Cz pole only as far as the model matches the transistors and the start
# matches its estimate. At ss_hot the settling run fell 1.6 ps below its hold mean and the carrier
# bent 0.44 ps after the model's settle alone, so the hold never starts before one R Cz.
SETTLE_FLOOR_TAUS = 1.0
CYCLES = 10              # reference cycles of the transistor run after the enable
TRANSISTOR_ERROR = 40e-12
TRANSISTOR_STOP = ENABLE + 2.5e-9 + CYCLES / F_REF + 0.3e-9
# BSIM-CMG stalls the time step at 5 ps after a reference edge at ff_cold, and at tt on the
# first UP and DN pulse pair of the steered pumps. On the ff_cold settling deck (schematic) 6 to 10 ps
# stopped on the first reference edge and 4 ps at 16.9 ns, with gear, KLU, itl4=100 or trtol=1000 alike.
SETTLE_MAX_STEP = {"ff": 3e-12, "tt": 4e-12, "ss": 4e-12}
# 83 points a 4.8 GHz cycle. At ff_cold (transistor deck, schematic, first 20 ns) 3 ps stopped with
# "timestep too small" at ref_in at 11.3 ns and 2.5 ps ran through the enable and the first pulses;
# 4 ps steps stalled BSIM-CMG after the PFD enable.
TRANSISTOR_MAX_STEP = 2.5e-12
# The clock path, the pumps and the feedback divider carry one draw of threshold mismatch, with the
# quad_skew bench's sigma, so that the detectors differ and the 200 and 400 MHz spurs are there to
# measure. Each instance draws from its own generator, so a cell carries the same draw in both runs
# although the settling run leaves the behavioural divider out.
SEED = 1
SEEDED = (("Xrefbuf", "ref_buffer"), ("Xqref", "quad_divider"), ("Xqfb", "quad_divider"),
          ("Xpfd0", "pfd"), ("Xpfd90", "pfd"), ("Xpfd180", "pfd"), ("Xpfd270", "pfd"),
          ("Xcp1", "charge_pump"), ("Xcp2", "charge_pump"), ("Xfbdiv", "feedback_divider"))
BEHAVIOURAL = ("Xvco", "Xfbdiv")
# With the PFDs off the pumps carry only their leakage into vctrl, which moved vctrl by under 1 uV
# over the settling run's free-running part (sign-off run of fdbe222, every corner). The free-running
# runs leave the pumps and their bias out, which takes 242 of 759 devices off the transistor deck.
# The pump logic stays, so the PFD outputs keep their loads.
FREE_LEFT_OUT = r"^(Xcp1|Xcp2|Xbias|Cw_pb\d)\s"
FREE_LEFT_OUT_NODES = r"^xcore\.(xcp1\.|xcp2\.|xbias\.|pb\d$)"
FREE_DROPPED = 7          # three instances and the wire loads of pb0 to pb3
SPUR_OFFSETS = (200e6, 400e6, 800e6)
MODEL_HOLD = 40e-9       # the model's settled window after a settling time of its own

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


def fit_gain(volts, freqs, vdd):
    """Mean ring gain between 0.35 and 0.65 VDD, as the logic's gain fit counts it."""
    low, high = (share * vdd for share in linear.GAIN_FIT_SHARES)
    return gain_about(volts, freqs, 0.5 * (low + high), high - low)


def pump_code(volts, freqs, vdd):
    return linear.trim_code(fit_gain(volts, freqs, vdd), N, vdd)


def reference_step(free_error, target):
    """Delay of the reference that turns the free-running phase error into the target."""
    step = free_error - target
    if abs(step) > STEP_LIMIT:
        raise ngspice.SimulationError(f"free-running phase error {free_error * 1e12:.0f} ps needs a "
                                      f"reference step of {step * 1e12:.0f} ps")
    return step


# RING FIT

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


def nearest_band(frequency, target, count):
    """Band whose frequency lies nearest the target, and the frequencies read, by a binary search.

    frequency(band) reads one band. The bands slow with their code, so the two bands either side
    of the target are the only candidates, and both are read by the time the search ends.
    """
    found = {}

    def read(band):
        if band not in found:
            found[band] = float(frequency(band))
            if not np.isfinite(found[band]) or found[band] <= 0:
                raise ngspice.SimulationError(f"band {band} reads {found[band]} Hz")
        return found[band]

    fast, slow = -1, count
    while slow - fast > 1:
        middle = (fast + slow) // 2
        if read(middle) >= target:
            fast = middle
        else:
            slow = middle
    order = sorted(found)
    if any(found[later] >= found[earlier] for earlier, later in zip(order, order[1:])):
        raise ngspice.SimulationError(f"bands do not slow with their code: {found}")
    candidates = [band for band in (fast, slow) if 0 <= band < count]
    return min(candidates, key=lambda band: abs(found[band] - target)), found


def ring_fit(ctx):
    """Band, control table and lock voltage of the ring at this corner."""
    vdd = ctx.vdd

    def at_middle(band):
        return ring_frequencies(ctx, f"ring_search{band:02d}", [(band, 0.5 * vdd)], BAND_PERIODS)[0]

    band, _ = nearest_band(at_middle, TARGET, len(osc.BANDS))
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
    lines = [line.split() for line in core_text().splitlines() if line.startswith("X")]
    return [fields for fields in lines if fields[-1] in cells]


def operating_state(ctx, code, vctrl, vcz=None, band=None):
    """Node voltages of the core at its operating point, PFDs off and the feedback divider reset.

    Without band, the detector, pumps, filter and bias, for both loop runs. With band, only the
    ring held at its start snapshot, the divider and the output buffer, which the transistor run
    adds. The two groups share no net but vctrl, which is driven here.
    The pump mirrors charge their large gates from half-microamp bits, and a start from zero
    glitches UP and DN, so from zero they take 15 to 25 ns to conduct, which the loop runs
    would otherwise spend idle or pumping wrong. The runs hold these values with .ic in their
    own operating point, which at ff_cold does not converge for the whole core without them.
    """
    netlist = ctx.netlist.read_text()
    vdd = ctx.vdd
    instances = core_instances(QUIET_CELLS if band is None else RING_CELLS)

    # the seeded cells start from their own operating point, as both runs carry the draw
    copies = []
    for fields in instances:
        if fields[0] in dict(SEEDED):
            _, fields[-1], copy = seeded_cell(netlist, fields[0])
            copies.append(copy)
    netlist += "".join(copies)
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
    lines += copies + [" ".join(fields) for fields in instances]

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
    # The scaled ring's start-up with its nodes held stalled the time step at ff_cold with 50 ps
    # steps, so the run with the ring takes 20 ps steps.
    step = "50p" if band is None else "20p"
    control = [f"tran {step} 150n 0 {step} uic"]
    control += [f"meas tran {names[core]} find v({probe}) at=150n" for core, probe in probes.items()]
    name = "operating_point" if band is None else "operating_point_ring"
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
.subckt ring_vco_fit vctrl band0 band1 band2 band3 ck ckb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
Cck ck vss 1p
Cquad quad vss 1p
Bck vss ck I = -1p * {omega} * v(quad)
Bquad vss quad I = 1p * {omega} * v(ck)
{outputs}
.ends ring_vco_fit

* DIVIDED CLOCK AND RELEASE
* The quadrature divider leaves reset on the first R0 rising edge after fb_reset has fallen, and
* starts in reset, as the cell does with fb_reset high in the operating point.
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
.model retime d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=10e-12 fall_delay=10e-12 ic=1)
.ends feedback_divider_fit
"""


def core_text():
    """hueds_core with its continuation lines joined."""
    return re.sub(r"\n\+", " ", CORE.read_text())


def seeded_cell(netlist, instance, seed=SEED):
    """Cell of a seeded instance, the name of its copy and the copy with its own mismatch draw."""
    names = [name for name, _ in SEEDED]
    if instance not in names:
        raise ngspice.SimulationError(f"{instance} carries no mismatch draw")
    index = names.index(instance)
    cell = SEEDED[index][1]
    name = f"{cell}_{instance[1:].lower()}_seed{seed}"
    copy, _ = mismatch.mismatched(mismatch.subckt_text(netlist, cell), name, np.random.default_rng([seed, index]))
    return cell, name, copy


def with_seeded(text, netlist, instances, seed=SEED):
    """Core text with each instance's cell replaced by its seeded copy, the copies ahead of it."""
    copies = []
    for instance in instances:
        cell, name, copy = seeded_cell(netlist, instance, seed)
        text, count = re.subn(rf"^({instance}\s.*\s){cell}$", rf"\g<1>{name}", text, flags=re.MULTILINE)
        if count != 1:
            raise ngspice.SimulationError(f"hueds_core has {count} instances {instance} of {cell}")
        copies.append(copy)
    return "".join(copies) + text


def settling_core(netlist, seed=SEED):
    """hueds_core with the fitted oscillator and divider, without the output buffer, and with the
    mismatch draw on every seeded cell that stays on transistors."""
    text = core_text()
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
    seeded = [instance for instance, _ in SEEDED if instance not in BEHAVIOURAL]
    return with_seeded(text, netlist, seeded, seed) + "\n"


def free_core(text):
    """Core text of a loop run without the pumps and their bias, for its free-running part."""
    kept, dropped = [], []
    for line in text.splitlines():
        (dropped if re.match(FREE_LEFT_OUT, line) else kept).append(line)
    if len(dropped) != FREE_DROPPED:
        raise ngspice.SimulationError(f"the free-running core drops {len(dropped)} lines, not {FREE_DROPPED}")
    return "\n".join(kept) + "\n"


def free_state(state):
    """Start state without the nodes of the cells that free_core leaves out."""
    return {node: value for node, value in state.items() if not re.match(FREE_LEFT_OUT_NODES, node)}


def seeded_core(netlist, seed=SEED):
    """hueds_core with every seeded cell replaced by its copy with the mismatch draw."""
    text = core_text()
    text = text.replace(".subckt hueds_core ", ".subckt hueds_core_seeded ")
    text = text.replace(".ends hueds_core", ".ends hueds_core_seeded")
    return with_seeded(text, netlist, [instance for instance, _ in SEEDED], seed) + "\n"


# DECKS

def loop_body(ctx, band, code, vctrl, state, step, enable, stop, fitted=None, seeded=None):
    vdd = ctx.vdd
    n_sel = {8: (0, 0), 10: (1, 0), 12: (0, 1)}[N]
    pins = {f"band{k}": b for k, b in enumerate(bits(band, 4))}
    pins.update({f"pump_code{k}": b for k, b in enumerate(bits(code, 6))})
    pins.update({"pump_x2": 0, "pump2_en": 1, "n_sel0": n_sel[0], "n_sel1": n_sel[1],
                 "preset_en": 0, "preset_sel0": 0, "preset_sel1": 0})
    core = "hueds_core_fit" if fitted else "hueds_core_seeded" if seeded else "hueds_core"
    # KLU takes the .ic operating point in about a quarter of the time of the default solver and
    # leaves the time a point unchanged (settling deck at ff_cold, schematic, 10 ns at 3 ps)
    lines = [".options klu",
             fitted or seeded or f".include {CORE}",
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


def settling_figures(data, vdd, volts, freqs):
    """Lock, static phase error and spur over the hold, the spur from the fitted oscillator's own
    phase and, as a cross-check, from the vctrl ripple through the table's local gain."""
    time = data["time"]
    start, stop = time[-1] - HOLD, time[-1]
    ref, fb = detector_edges(data, vdd)
    ref_clock = measure.crossings(time, data["v(ref_in)"], vdd / 2, "rise")
    fb_clock = measure.crossings(time, data["v(clk_fb)"], vdd / 2, "rise")
    locked, drift, missing = measure.lock_check(ref_clock, fb_clock, start, stop)
    signed = measure.static_phase_error(ref, fb, start, stop)
    window = (time >= start) & (time < stop)
    vctrl = float(np.mean(data["v(vctrl)"][window]))

    # output edges from the oscillator state, which runs at the divided frequency
    near = time >= start - 1e-9
    edges = measure.phase_crossings(time[near], data["v(xcore.ck)"][near], data["v(xcore.xvco.quad)"][near], N)
    spur, levels = measure.spur_dbc(edges, start, stop, SPUR_OFFSETS)
    bend = measure.carrier_bend(measure.in_window(edges, start, stop), SPUR_OFFSETS)

    gain = gain_about(volts, freqs, vctrl, LOCAL_SPAN * vdd)
    ripple = measure.ripple_lines(time, data["v(vctrl)"], start, stop, SPUR_OFFSETS)
    ripple_spur, ripple_levels = measure.ripple_spur_dbc(ripple, gain)
    return {
        "locked": int(bool(locked)), "drift_ps": drift * 1e12, "missing_cycles": missing,
        "spe_signed_ps": signed * 1e12, "spur_dbc": spur, "spur_levels": levels, "bend_ps": bend * 1e12,
        "ripple_spur_dbc": ripple_spur, "ripple_levels": ripple_levels, "ripple_v": ripple,
        "kvco_local": gain, "vctrl": vctrl,
        "cz": float(np.mean(data["v(xcore.xfilter.cz)"][window])),
    }


def settle_time(netlist, res_scale, cap_scale):
    resistance, cz, _ = filter_values(netlist)
    return max(SETTLE_MIN, SETTLE_TAUS * resistance * cz * res_scale * cap_scale)


def settle_periods(model_periods, netlist, res_scale, cap_scale):
    """Periods from the enable to the hold: the model's, and at least SETTLE_FLOOR_TAUS R Cz."""
    resistance, cz, _ = filter_values(netlist)
    floor = int(SETTLE_FLOOR_TAUS * resistance * cz * res_scale * cap_scale / PERIOD)
    return max(model_periods, floor)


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


def model_pulse_current(params, code):
    """Pump 1's charge per comparison over its pulse width at the code, in the fitted model (A)."""
    current = float(linear.pulse_current_a(params, code, MODE))
    if not np.isfinite(current) or current <= 0:
        raise ValueError(f"model pulse current {current} A at code {code}")
    return current


def correction_holds(ratio):
    return bool(abs(ratio - 1) <= GAIN_TOLERANCE)


def transistor_figures(data, vdd, capacitors, pulse_current, code_current):
    """Count, sign and size of the correction, balance point and power of the ten cycles."""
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

    # A late V must speed the ring up, so the filter gains charge at four pump pulses a period,
    # each of the model's own pulse gain. The slope is read against the phase error itself, so a
    # small frequency error left between the fitted and the transistor ring does not hide it.
    gain_ratio = correction_ratio(slope, pulse_current, period)

    window = (marks[-1] - 3 * period, marks[-1] + period)
    power = measure.mean_power(time, data["i(vsupply)"], vdd, *window)
    return {
        "count_ok": int(counted == expected and long_periods == 0),
        "corrected": int(correction_holds(gain_ratio)), "gain_ratio": gain_ratio,
        "dc_gain_ratio": correction_ratio(slope, code_current, period),
        "spe_signed_ps": balance * 1e12,
        "start_error_ps": errors[0] * 1e12, "end_error_ps": errors[-1] * 1e12,
        "power_mw": power * 1e3,
    }


# SETTLING START

def model_errors(params, code, vctrl, offset, error, periods=MODEL_PERIODS):
    """The model's phase error, averaged over each 200 MHz period, from vctrl and Cz at vctrl + offset
    (V) and V late by error (s), the detectors enabled from the start."""
    run = model_loop.simulate(params, 0, code, periods * PERIOD, vctrl + offset, vctrl + offset,
                              phase_error_s=error, mode_code=MODE)
    _, errors = run.step_response(0.0)
    if errors.size < periods - 1:
        raise ValueError(f"the model gives {errors.size} periods of {periods}")
    return errors[:periods - 1]


def slow_share(errors, settled):
    return float(np.mean(errors[slice(*SLOW_PERIODS)]) - settled)


def settled_period(errors, settled, residual=SETTLE_RESIDUAL):
    """Number of periods after which every later period lies within residual of settled."""
    outside = np.nonzero(np.abs(np.asarray(errors) - settled) > residual)[0]
    return int(outside[-1]) + 1 if outside.size else 0


def settling_start(params, code, vctrl, excursion=START_ERROR):
    """Offset of vctrl and Cz (V) from vctrl that leaves the R Cz pole out of the model's response
    to a start excursion (s) beyond its settled phase, and the periods until that response
    lies within SETTLE_RESIDUAL."""
    settled = float(np.mean(model_errors(params, code, vctrl, 0.0, 0.0)[-SETTLED_PERIODS:]))
    error = settled + excursion
    plain = slow_share(model_errors(params, code, vctrl, 0.0, error), settled)
    probed = slow_share(model_errors(params, code, vctrl, PROBE_OFFSET, error), settled)
    if probed == plain:
        raise ValueError("the start offset does not move the model's slow response")
    offset = -plain * PROBE_OFFSET / (probed - plain)
    errors = model_errors(params, code, vctrl, offset, error)
    periods = settled_period(errors, settled)
    if periods > MODEL_PERIODS - 2 * SETTLED_PERIODS:
        raise ValueError(f"the model from a {offset * 1e3:.3f} mV offset is still "
                         f"{abs(errors[-1] - settled) * 1e12:.2f} ps off after {MODEL_PERIODS} periods")
    return offset, periods + SETTLE_MARGIN


# RUNS

def run_loop(ctx, name, band, code, vctrl, state, target, stop, fitted=None, seeded=None):
    """Free-running run to read the release phase, then the run from the stepped reference to stop (s)."""
    pre = loop_body(ctx, band, code, vctrl, free_state(state), 0.0, None, PRE_STOP,
                    fitted and free_core(fitted), seeded and free_core(seeded))
    max_step = SETTLE_MAX_STEP[ctx.corner["process"]] if fitted else TRANSISTOR_MAX_STEP
    ngspice.run(ctx, f"{name}_free", pre, loop_control(PRE_STOP, max_step, f"{name}_free.dat"))
    data = measure.load_wrdata(ctx.workdir / f"{name}_free.dat")
    free = free_error(data, ctx.vdd, PRE_STOP - PRE_WINDOW, PRE_STOP)
    step = reference_step(free, target)
    extra = ["xcore.ck", "xcore.xvco.quad"] if fitted else ["clk_out"]
    body = loop_body(ctx, band, code, vctrl, state, step, ENABLE, stop, fitted, seeded)
    ngspice.run(ctx, name, body, loop_control(stop, max_step, f"{name}.dat", extra))
    return measure.load_wrdata(ctx.workdir / f"{name}.dat"), free, step


# MODEL COMPARISON

def model_comparison(ctx, name, data, step, params, code, run_settled=None):
    """The model from the run's own start against the run (loop_compare.compare).

    run_settled is the run's static phase error where the run is too short to settle (s); the
    settling run takes its own over the hold. Both responses go to NAME_responses.csv in the run folder.
    """
    vdd = ctx.vdd

    def edges(wave):
        ref, fb = detector_edges(wave, vdd)
        rising = measure.crossings(wave["time"], wave["v(clk_fb)"], vdd / 2, "rise")
        return ref, fb, rising, wave["time"], wave["v(vctrl)"], wave["v(xcore.xfilter.cz)"]

    free = measure.load_wrdata(ctx.workdir / f"{name}_free.dat")
    stop = data["time"][-1]
    settle = settle_time(ctx.netlist.read_text(), ctx.param("res_scale"), ctx.param("cap_scale"))
    result, rows = loop_compare.compare(edges(free), edges(data), (PRE_STOP - RING_WINDOW, PRE_STOP), ENABLE, step,
                                        params, code, N, max(stop, ENABLE + settle + MODEL_HOLD), MODEL_HOLD,
                                        run_settled, (stop - HOLD, stop))
    lines = ["time_ns,run_ps,model_ps"] + [f"{t * 1e9:.3f},{r * 1e12:.3f},{m * 1e12:.3f}" for t, r, m in rows]
    (ctx.workdir / f"{name}_responses.csv").write_text("\n".join(lines) + "\n")
    return result


def free_spacings(ctx, name):
    """Quadrature spacings of R and V in the run's free-running part, PFDs off (s)."""
    free = measure.load_wrdata(ctx.workdir / f"{name}_free.dat")
    ref, fb = detector_edges(free, ctx.vdd)
    window = (PRE_STOP - PRE_WINDOW, PRE_STOP)
    return loop_compare.quad_spacings(ref, *window), loop_compare.quad_spacings(fb, *window)


def detector_reset(data, vdd, window):
    """Mean UP and DN pulse width (s) of the four PFDs of the pulse run in a window at zero delay."""
    time = data["time"]
    widths = []
    for side in ("up", "dn"):
        for phase in blocks.PULSE_PHASES:
            column = f"v({side}{phase})"
            if column not in data:
                raise ngspice.SimulationError(f"pulse run has no column {column}")
            found = blocks.pulse_widths(time, data[column], vdd / 2, *window)
            if found.size != 1:
                raise ngspice.SimulationError(f"{side}{phase} has {found.size} pulses in the zero-delay window")
            if not blocks.RESET_RANGE[0] <= found[0] <= blocks.RESET_RANGE[1]:
                raise ngspice.SimulationError(f"{side}{phase} pulse of {found[0] * 1e12:.1f} ps is no reset")
            widths.append(found[0])
    return float(np.mean(widths))


def model_blocks(ctx, code, vctrl):
    """Pump currents at the loop's code, PFD reset delay and the pulse rows at that code (x2 off),
    vctrl held at the lock voltage.

    The reset delay is read from the pulse run's window at zero delay, where R and V come from two
    equal clock paths, as in the detector run of the model bench."""
    pumps = blocks.pump_currents(ctx, vctrl, code)
    name = "pulse_detector.txt"
    nodes = " ".join(f"v({side}{phase})" for side in ("up", "dn") for phase in blocks.PULSE_PHASES)
    (ctx.workdir / name).unlink(missing_ok=True)
    pulses = blocks.pulse_gain(ctx, vctrl, [(code, 0)], pumps, PULSE_DELAYS,
                               extra=f"set wr_singlescale\nset wr_vecnames\nwrdata {name} {nodes}")
    try:
        data = measure.load_wrdata(ctx.workdir / name)
    except ValueError as error:
        raise ngspice.SimulationError(str(error)) from None
    reset = detector_reset(data, ctx.vdd, blocks.pulse_window(PULSE_DELAYS.index(0.0)))
    return pumps, reset, pulses


def fitted_model(ctx, volts, freqs, pumps, reset, spacings, pulses):
    """The model of one run, with the pump gain of the pulse rows."""
    params = loop_compare.model_parameters(F_REF, N, ctx.vdd, volts, freqs, pumps, reset, blocks.scaled_filter(ctx),
                                           *spacings)
    return params.replace(pump1_pulse_gain=blocks.pulse_gain_field(pulses))


def main():
    ctx = ngspice.from_environment(CELLS, __file__)
    mismatch.check_delvtrand(ctx)
    band, volts, freqs, vctrl, kvco = ring_fit(ctx)
    code = pump_code(volts, freqs, ctx.vdd)
    quiet = operating_state(ctx, code, vctrl)
    pumps, reset, pulses = model_blocks(ctx, code, vctrl)
    _, cz, cp = filter_values(ctx.netlist.read_text())
    capacitors = (cz * ctx.param("cap_scale"), cp * ctx.param("cap_scale"))

    # TRANSISTOR RUN
    state = {**quiet, **operating_state(ctx, code, vctrl, vctrl, band)}
    seeded = seeded_core(ctx.netlist.read_text())
    data, free_tr, step_tr = run_loop(ctx, "transistor", band, code, vctrl, state, TRANSISTOR_ERROR,
                                      TRANSISTOR_STOP, seeded=seeded)
    spacings = free_spacings(ctx, "transistor")
    params = fitted_model(ctx, volts, freqs, pumps, reset, spacings, pulses)
    transistor = transistor_figures(data, ctx.vdd, capacitors, model_pulse_current(params, code),
                                    code * unit_current(ctx))
    transistor_cmp = model_comparison(ctx, "transistor", data, step_tr, params, code,
                                      transistor["spe_signed_ps"] * 1e-12)

    # SETTLING RUN
    start_offset, periods = settling_start(params, code, vctrl)
    periods = settle_periods(periods, ctx.netlist.read_text(), ctx.param("res_scale"), ctx.param("cap_scale"))
    start = vctrl + start_offset
    state = {**quiet, "vctrl": start, "xcore.xfilter.cz": start}
    target = transistor["spe_signed_ps"] * 1e-12 + START_ERROR
    fitted = fitted_blocks(volts, freqs, ctx.vdd) + settling_core(ctx.netlist.read_text())
    stop = ENABLE + periods * PERIOD + HOLD
    data, free, step = run_loop(ctx, "settling", band, code, start, state, target, stop, fitted)
    settling = settling_figures(data, ctx.vdd, volts, freqs)
    params = fitted_model(ctx, volts, freqs, pumps, reset, free_spacings(ctx, "settling"), pulses)
    settling_cmp = model_comparison(ctx, "settling", data, step, params, code)

    locked = settling["locked"] and transistor["count_ok"] and transistor["corrected"]
    spe = max(abs(settling["spe_signed_ps"]), abs(transistor["spe_signed_ps"]))
    figures = {
        "band": band, "kvco_ghz_per_v": kvco / 1e9, "kvco_fit_ghz_per_v": fit_gain(volts, freqs, ctx.vdd) / 1e9,
        "kvco_hold_ghz_per_v": settling["kvco_local"] / 1e9, "vctrl_preset": vctrl, "pump_code": code,
        "model_pump1_up_ua": pumps["pump1_up_current_a"][code] * 1e6,
        "model_pump1_dn_ua": pumps["pump1_dn_current_a"][code] * 1e6,
        "model_pump2_up_ua": pumps["pump2_up_current_a"][code] * 1e6,
        "model_pump2_dn_ua": pumps["pump2_dn_current_a"][code] * 1e6,
        "model_pump1_pulse_ua": model_pulse_current(params, code) * 1e6,
        "model_leakage_na": pumps["vctrl_leakage_a"] * 1e9, "model_reset_delay_ps": reset * 1e12,
        "settling_start_offset_mv": start_offset * 1e3, "settling_settle_ns": periods * PERIOD * 1e9,
        "settling_free_error_ps": free * 1e12, "settling_step_ps": step * 1e12,
        "settling_locked": settling["locked"], "settling_drift_ps": settling["drift_ps"],
        "settling_missing_cycles": settling["missing_cycles"],
        "settling_spe_ps": settling["spe_signed_ps"], "settling_vctrl": settling["vctrl"],
        "spur_bend_ps": settling["bend_ps"],
        "transistor_free_error_ps": free_tr * 1e12, "transistor_step_ps": step_tr * 1e12,
        "transistor_start_error_ps": transistor["start_error_ps"],
        "transistor_end_error_ps": transistor["end_error_ps"],
        "transistor_count_ok": transistor["count_ok"], "transistor_corrected": transistor["corrected"],
        "transistor_gain_ratio": transistor["gain_ratio"], "transistor_dc_gain_ratio": transistor["dc_gain_ratio"],
        "transistor_spe_ps": transistor["spe_signed_ps"],
    }
    for side, values in zip("rv", spacings):
        for k in range(4):
            figures[f"seed_{side}{90 * k}_{side}{90 * ((k + 1) % 4)}_ps"] = (values[k] - np.mean(values)) * 1e12
    for run, found in (("settling", settling_cmp), ("transistor", transistor_cmp)):
        for key, value in found.items():
            figures[f"{run}_{key}"] = value

    # the spur comes from the settling run's hold alone, since the ten transistor cycles still
    # correct their start
    figures.update({
        "locked": int(bool(locked)), "spe_ps": spe,
        "spur_dbc": settling["spur_dbc"], "spur_ripple_dbc": settling["ripple_spur_dbc"],
        "power_mw": transistor["power_mw"],
        "model_error_pct": measure.model_error_pct(settling_cmp["cmp_pct"] / 100, transistor_cmp["cmp_pct"] / 100),
    })
    for offset in SPUR_OFFSETS:
        megahertz = f"{offset / 1e6:.0f}"
        figures[f"spur_{megahertz}_dbc"] = settling["spur_levels"][offset]
        figures[f"spur_ripple_{megahertz}_dbc"] = settling["ripple_levels"][offset]
        figures[f"ripple_{megahertz}_uv"] = settling["ripple_v"][offset] * 1e6
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
