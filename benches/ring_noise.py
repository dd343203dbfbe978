"""Phase noise estimate of the free-running ring, from its impulse sensitivity and device noise."""

import argparse
import json
import math
import os
import pathlib
import re
import sys
import time

import numpy as np

from benches import blocks, measure, ngspice, osc

CELLS = osc.CELLS
TARGET = 4.8e9
BAND_LEVEL = 0.5             # share of VDD at which the band is chosen
GROUPS = ("stage", "supply", "control", "bank", "taps", "loads")

# TRANSIENTS
STEPS_PER_PERIOD = 100
START_PERIODS = 6            # from the snapshot to a settled amplitude and vctrl
FREE_PERIODS = 4

# CHARGE KICKS
KICKS = 32                    # 24 read the ISF rms 2.1% lower at tt (schematic, model bench)
KICK_DELAY = 12              # periods from the free run's first edge, while the period still settles
KICK_SPACING = 4             # periods from one kick to the next
KICK_SETTLE = 1.5            # periods after a kick before its shift is read
KICK_SHARE = 0.02            # kick charge as a share of the supply charge a node takes each cycle
KICK_HALF_WIDTH = 2e-12      # triangular pulse, 4 ps at its base
KICK_GUARD = 0.1             # periods before a kick whose crossings are not read
DOUBLED_PHASES = (0.9375, 0.0, 0.4375, 0.5)   # ISF peaks and steep sides, shares of a cycle
NULL_PHASES = (0.25, 0.75, 0.125, 0.625)      # kicks of no charge, for the solver's own shift
LINEARITY = 0.1              # a doubled kick must shift within 10% of twice its single kick
FLOOR_SHARE = 0.2            # of the largest single shift, for kicks too small to compare
SHIFT_ERROR = 0.1            # largest allowed error of a shift, as a share of the largest shift

# DEVICE NOISE
# 15 is prime to the ring's eight-fold symmetry, so the points fall at 15 distinct phases of a
# stage delay, against 3 for 12 points.
BIAS_POINTS = 15
NOISE_START = 1e5
NOISE_STOP = 1e9
NOISE_PER_DECADE = 10
CAP_FREQUENCY = 1e9          # node capacitance read from the admittance at this frequency
CHUNK = 40                   # vectors per wrdata line

# OPERATING POINT CHECKS
RAIL_MARGIN = 0.1            # V beyond either rail that no node of the held ring may reach
SUPPLY_MARGIN = 2.0          # held ring's supply current against the free run's peak
STATE_TOLERANCE = 0.05       # V between a stage node at DC and in the free run
TAP_STEPS = 49               # DC sweep of each clock tap chain over the supply
NODE_SPREAD = 2.0            # a node's white noise against the median of every node and point

OFFSETS = np.logspace(5, math.log10(2e8), 34)
FOM_OFFSET = 1e6


# RING NETLIST

def ring_devices(text, name="ring_vco"):
    """Port roles and device groups of the ring, read from its subcircuit.

    The groups follow the topology, not the device names, so a scaled ring reads the same:
    control (gate on the control port), bank (gate on a band port), stage (a channel end on a
    phase node), supply (headers and fixed footers, between a supply and an internal node),
    loads (gate loads, both channel ends on supplies) and taps (the clock tap inverters).
    """
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", joined,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ngspice.SimulationError(f"no .subckt {name} in the cell netlist")
    ports = [p for p in match.group(1).split() if "=" not in p and p.lower() != "params:"]
    if len(ports) != 17:
        raise ngspice.SimulationError(f"{name} has {len(ports)} ports, expected 17")
    control, bands, phases, supplies = ports[0], ports[1:5], ports[7:15], ports[15:17]

    groups, tapped, drives = {}, set(), {}
    for line in match.group(2).splitlines():
        fields = line.split(";")[0].split()
        if not fields or not fields[0][0] in "Nn":
            continue
        drain, gate, source = fields[1:4]
        if gate == control:
            group = "control"
        elif gate in bands:
            group = "bank"
        elif drain in phases or source in phases:
            group = "stage"
        elif drain in supplies and source in supplies:
            group = "loads"
        elif (drain in supplies) != (source in supplies) and gate in supplies:
            group = "supply"
        else:
            group = "taps"
            tapped.update(fields[1:4])
            drives[drain] = gate
        groups[fields[0].lower()] = group
    if not groups:
        raise ngspice.SimulationError(f"{name} has no devices")
    missing = [g for g in ("stage", "control") if g not in groups.values()]
    if missing:
        raise ngspice.SimulationError(f"{name} has no {missing[0]} devices")
    internal = internal_nodes(match.group(2), ports)
    return {"phases": phases, "ports": ports, "groups": groups, "taps": drives,
            "stage_nodes": [n for n in internal if n not in tapped]}


def internal_nodes(body, ports):
    """Internal nodes of the ring that a device or resistor sets at DC.

    Nodes on a capacitor to anything but a supply are left out: the bank nodes behind an off
    switch follow their phase node in a transient and have no DC level of their own.
    """
    supplies = set(ports[15:17])
    found, capacitive = set(), set()
    for line in body.splitlines():
        fields = line.split(";")[0].split()
        if not fields:
            continue
        kind = fields[0][0].upper()
        if kind == "N":
            found.update(fields[1:5])
        elif kind == "R":
            found.update(fields[1:3])
        elif kind == "C" and not supplies & set(fields[1:3]):
            capacitive.update(fields[1:3])
    return sorted(found - capacitive - set(ports) - {"0"})


# DECKS

def circuit(ctx):
    """The osc bench's ring and real loads, with the ring on its own supply for its power."""
    text = osc.circuit(ctx)
    own = text.replace(" vdd 0 ring_vco", " vdd_ring 0 ring_vco")
    if own.count("vdd_ring") != 1:
        raise ngspice.SimulationError("ring instance not found in the osc circuit")
    return own + f"Vring vdd_ring 0 {ctx.vdd}\n"


def settings(ctx, band, vctrl):
    return osc.band_code(ctx, band) + [f"alter vcontrol dc={vctrl:.6f}", f"alter cfilter ic={vctrl:.6f}"]


def snapshot(vdd):
    return " ".join(f"v({node})={level}" for node, level in blocks.ring_snapshot(vdd).items())


def transient(ctx, name, band, vctrl, period, stop, extra="", nodes=()):
    step = period / STEPS_PER_PERIOD
    vectors = " ".join([f"v(ph{m})" for m in range(8)] + ["i(vring)"] + [f"v({node})" for node in nodes])
    body = circuit(ctx) + extra + f".ic {snapshot(ctx.vdd)}\n"
    control = settings(ctx, band, vctrl) + [
        f"save {vectors}",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {vectors}",
    ]
    ngspice.run(ctx, name, body, "\n".join(control))
    return measure.load_wrdata(ctx.workdir / f"{name}.txt")


# FREE RUN

def rising_edges(data, vdd):
    return [measure.crossings(data["time"], data[f"v(ph{m})"], vdd / 2, "rise") for m in range(8)]


def deck_node(ring, node):
    """Name in the noise deck of a ring node, whose ports keep their own names there."""
    return node if node in ring["ports"] else f"xring.{node}"


def stage_levels(ring, data, at):
    """Stage nodes of the ring (headers, footers, degeneration) in a run, at the given time."""
    return {deck_node(ring, node): float(np.interp(at, data["time"], data[f"v({deck_node(ring, node)})"]))
            for node in ring["stage_nodes"]}


def tap_roots(ring):
    """Phase node at the head of each clock tap's chain of inverters."""
    roots = {}
    for node in ring["taps"]:
        gate, seen = node, set()
        while gate in ring["taps"]:
            if gate in seen:
                raise ngspice.SimulationError(f"clock tap {node} is in a loop")
            seen.add(gate)
            gate = ring["taps"][gate]
        if gate not in ring["phases"]:
            raise ngspice.SimulationError(f"clock tap {node} is not driven from a phase node")
        roots[node] = gate
    return roots


def tap_logic(ring, levels, vdd):
    """Logic levels of the clock taps, each inverter switching at mid-rail."""
    known = dict(zip(ring["phases"], levels))
    for node in sorted(ring["taps"], key=lambda n: len(chain(ring, n))):
        known[node] = 0.0 if known[ring["taps"][node]] > vdd / 2 else vdd
    return {deck_node(ring, node): known[node] for node in ring["taps"]}


def chain(ring, node):
    found = [node]
    while found[-1] in ring["taps"]:
        found.append(ring["taps"][found[-1]])
    return found


def tap_transfer(ctx, band, vctrl, ring, levels, stages):
    """DC transfer of every clock tap from the phase node that heads its chain.

    The free run's taps lag the ring by a gate delay, and a tap whose input sits near its
    threshold has no logic level, which left Newton 150 to 400 iterations from the held ring's
    operating point at a bias point on the ph0 edge (ff_cold, wire loads doubled). Each chain
    is swept from the bias point at which its phase node is lowest, where every tap is at a rail.
    Returns {phase node: (its swept levels, {tap deck name: voltages})}.
    """
    roots = tap_roots(ring)
    curves = {}
    for phase in sorted(set(roots.values())):
        m = ring["phases"].index(phase)
        b = int(np.argmin([point[m] for point in levels]))
        held = list(levels[b])
        held[m] = 0.0
        taps = [deck_node(ring, node) for node, root in roots.items() if root == phase]
        name = f"ring_taps_{phase}"
        state = {**stages[b], **tap_logic(ring, held, ctx.vdd)}
        step = ctx.vdd / TAP_STEPS
        control = settings(ctx, band, vctrl) + [
            "set wr_singlescale", "set wr_vecnames",
            f"dc vhold{m} 0 {ctx.vdd + step / 2:.6f} {step:.6f}",
            f"wrdata {name}.txt " + " ".join(f"v({node})" for node in taps)]
        ngspice.run(ctx, name, noise_deck(ctx, held, [0.0] * len(held), state), "\n".join(control))
        try:
            data = measure.load_wrdata(ctx.workdir / f"{name}.txt")
            sweep = data[next(iter(data))]
            curves[phase] = (sweep, {node: data[f"v({node})"] for node in taps})
        except (ValueError, KeyError) as error:
            raise ngspice.SimulationError(f"{name}: {error}") from None
        if sweep.size != TAP_STEPS + 1:
            raise ngspice.SimulationError(f"{name}: {sweep.size} sweep points, expected {TAP_STEPS + 1}")
    return curves


def tap_levels(ring, curves, levels):
    """DC levels of the clock taps at one bias point, from their transfer curves."""
    held = dict(zip(ring["phases"], levels))
    found = {}
    for phase, (sweep, taps) in curves.items():
        for node, voltages in taps.items():
            found[node] = float(np.interp(held[phase], sweep, voltages))
    return found


def free_run(ctx, band, vctrl, ring):
    """Period, node phases, swing and ring power of the free-running ring."""
    guess = osc.period_guess(ctx, band)
    stop = (START_PERIODS + FREE_PERIODS + 1) * guess
    nodes = [deck_node(ring, node) for node in ring["stage_nodes"]]
    data = transient(ctx, "ring_free", band, vctrl, guess / osc.MARGIN, stop, nodes=nodes)
    edges = rising_edges(data, ctx.vdd)
    start = START_PERIODS * guess
    late = [e[e > start] for e in edges]
    if any(len(e) < FREE_PERIODS for e in late):
        raise ngspice.SimulationError("the ring does not run: too few rising edges after the start")
    first = late[0][0]
    last = late[0][FREE_PERIODS - 1]
    period = (last - first) / (FREE_PERIODS - 1)
    lags = np.array([((e[0] - first) / period) % 1.0 for e in late])
    window = (data["time"] >= first) & (data["time"] <= last)
    swing = float(np.ptp(data["v(ph0)"][window]))
    power = measure.mean_power(data["time"], data["i(vring)"], ctx.vdd, first, last)
    peak = float(np.max(np.abs(data["i(vring)"][window])))
    return {"data": data, "period": period, "first_edge": first, "lags": lags,
            "swing": swing, "power": power, "peak_current": peak}


# IMPULSE SENSITIVITY

def kick_schedule(first_edge, period, count=KICKS, doubled=DOUBLED_PHASES, nulls=NULL_PHASES):
    """Kick times, charge multiples (0, 1 or 2) and phase shares of a cycle after a ph0 rising edge.

    The first kick comes KICK_DELAY + KICK_SPACING periods after first_edge, and the kicks are
    at least KICK_SPACING periods apart. A doubled or null kick follows the single
    kick nearest its phase at once, so that the ring's drift between the two is one kick's shift.
    """
    shares, weights = [], []
    for k in range(count):
        share = k / count
        shares.append(share)
        weights.append(1.0)
        for weight, extra in ((2.0, doubled), (0.0, nulls)):
            if any(abs(share - d) < 0.5 / count for d in extra):
                shares.append(share)
                weights.append(weight)
    times, cycle, last = [], KICK_DELAY, 1.0
    for share in shares:
        # a kick earlier in the cycle than the one before waits one cycle more
        cycle += KICK_SPACING + (share < last)
        times.append(first_edge + (cycle + share) * period)
        last = share
    return np.array(times), np.array(weights), np.array(shares)


def kick_source(times, charge, half_width=KICK_HALF_WIDTH, weights=None):
    """PWL current into ph0: a triangle of the given charge at each time."""
    weights = np.ones(len(times)) if weights is None else weights
    points = ["0 0"]
    for at, weight in zip(times, weights):
        peak = weight * charge / half_width
        points += [f"{at - half_width:.6e} 0", f"{at:.6e} {peak:.6e}", f"{at + half_width:.6e} 0"]
    return "* CHARGE KICKS\nIkick 0 ph0 pwl(" + " ".join(points) + ")\n"


def window_groups(sequences, boundaries, period, settle):
    """Crossings of each sequence in each window, with their cycle counts.

    sequences are crossing times, each of one node and edge. Window w runs from boundary w-1
    plus settle to boundary w (the first from the start of the data, the last to its end), so
    that each window holds the ring's settled phase between two kicks. Returns [window][sequence]
    pairs of cycle counts and crossing times.
    """
    if len(sequences) == 0:
        raise ValueError("no crossing sequences")
    edges = np.concatenate([[-np.inf], np.asarray(boundaries, dtype=float), [np.inf]])
    windows = [[] for _ in range(len(edges) - 1)]
    for s, crossings in enumerate(sequences):
        crossings = np.asarray(crossings, dtype=float)
        if crossings.size < 2:
            raise ValueError(f"sequence {s} has fewer than two crossings")
        count = np.round((crossings - crossings[0]) / period)
        for w in range(len(windows)):
            low = edges[w] + (settle if w else 0.0)
            inside = (crossings > low) & (crossings < edges[w + 1])
            if np.count_nonzero(inside) < 2:
                raise ValueError(f"window {w} of sequence {s} has fewer than two crossings")
            windows[w].append((count[inside], crossings[inside]))
    return windows


def shared_fit(groups):
    """Least-squares fit of groups of (count, time) to offset[g] + period n + curve n^2.

    The period and its growth are shared by all groups and the offsets are each group's own,
    with n counted from the mean count. Returns the period, the curve and the offsets.
    """
    counts = np.concatenate([n for n, _ in groups])
    centre = counts.mean()
    rows = sum(len(n) for n, _ in groups)
    design = np.zeros((rows, len(groups) + 2))
    row = 0
    for g, (n, _) in enumerate(groups):
        design[row:row + len(n), g] = 1.0
        design[row:row + len(n), -2] = n - centre
        design[row:row + len(n), -1] = (n - centre) ** 2
        row += len(n)
    times = np.concatenate([c for _, c in groups])
    origin = times.mean()
    solution = np.linalg.lstsq(design, times - origin, rcond=None)[0]
    return solution[-2], solution[-1], solution[:-2] + origin, centre


def kick_steps(windows, times):
    """Time shift of the ring at each kick, its spread over sequences, phase and local period.

    Each kick is read from the windows on either side of it alone, with a period and its
    growth fitted to both, since the ring's period drifts slowly over the run (0.03 ps over the
    first 50 cycles at ss_hot). A period fitted to the whole run would leave a bias of the
    drift times the windows' spacing. The phase is the kick's time after the ph0 rising edge
    (the first sequence) before it.
    """
    if len(windows) != len(times) + 1:
        raise ValueError("need one window more than kicks")
    shifts, spread, phases, periods = [], [], [], []
    for k, at in enumerate(times):
        before, after = windows[k], windows[k + 1]
        period, curve, offsets, centre = shared_fit(before + after)
        step = offsets[len(before):] - offsets[:len(before)]
        shifts.append(step.mean())
        spread.append(step.std())
        # ph0 rising edges of the ring before the kick, about the kick
        n, _ = before[0]
        cycles = np.arange(n[0], n[-1] + 3 * KICK_SPACING) - centre
        edges = offsets[0] + period * cycles + curve * cycles ** 2
        last = np.searchsorted(edges, at) - 1
        if last < 0 or last + 1 >= len(edges):
            raise ValueError(f"kick {k} lies outside its windows")
        phases.append(2 * np.pi * (at - edges[last]) / (edges[last + 1] - edges[last]))
        periods.append(period)
    return np.array(shifts), np.array(spread), np.array(phases), np.array(periods)


def isf_values(shifts, period, charge, q_max):
    """ISF from time shifts: an earlier edge (negative shift) is a phase advance."""
    return -2 * np.pi * np.asarray(shifts) / period * q_max / charge


def periodic_sort(phase, values):
    phase = np.mod(np.asarray(phase, dtype=float), 2 * np.pi)
    order = np.argsort(phase)
    return phase[order], np.asarray(values, dtype=float)[order]


def isf_at(phase, values, x):
    """ISF at phases x, linear between samples and periodic in 2 pi."""
    phase, values = periodic_sort(phase, values)
    return np.interp(np.mod(x, 2 * np.pi), phase, values, period=2 * np.pi)


def cycle_mean(phase, values):
    """Mean over one cycle of samples at uneven phases, trapezoidal and periodic."""
    phase, values = periodic_sort(phase, values)
    if phase.size < 3:
        raise ValueError("fewer than three samples in the cycle")
    x = np.concatenate([phase, [phase[0] + 2 * np.pi]])
    y = np.concatenate([values, [values[0]]])
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2 / (2 * np.pi))


def isf_stats(phase, values):
    """rms and DC value of a sampled ISF."""
    return math.sqrt(cycle_mean(phase, np.square(values))), cycle_mean(phase, values)


def linearity_error(phase, isf, doubled_phase, doubled_isf, floor):
    """Worst departure of the doubled kicks from the single kicks' ISF at the same phase.

    Each doubled kick's ISF, already divided by its own charge, should equal the single-kick
    ISF. The departure is relative, against floor where the single value is smaller.
    """
    if len(doubled_phase) == 0:
        raise ValueError("no doubled kicks")
    expected = isf_at(phase, isf, np.asarray(doubled_phase))
    scale = np.maximum(np.abs(expected), floor)
    return float(np.max(np.abs(np.asarray(doubled_isf) - expected) / scale))


def isf_from_record(sequences, times, weights, period, charge, q_max):
    """ISF of ph0 from the crossings of a kicked run.

    sequences are crossing times, one array for each node and edge, and times and weights are
    the kicks' times and charge multiples (1 for a single kick, 2 for a doubled one, 0 for a
    null one). The shift of every kick is read against the settled phase before it.
    """
    times = np.asarray(times, dtype=float)
    weights = np.asarray(weights, dtype=float)
    single, doubled, null = weights == 1, weights == 2, weights == 0
    if np.count_nonzero(single) < 20:
        raise ValueError("fewer than 20 single kicks")
    if np.count_nonzero(doubled) == 0:
        raise ValueError("no doubled kicks for the linearity check")
    if np.count_nonzero(null) < 2:
        raise ValueError("fewer than two null kicks")
    # the window before the first kick is as long as the others
    start = times[0] - (KICK_SPACING - KICK_SETTLE) * period
    sequences = [np.asarray(crossings)[np.asarray(crossings) > start] for crossings in sequences]
    windows = window_groups(sequences, times - KICK_GUARD * period, period, KICK_SETTLE * period)
    shifts, spread, phases, periods = kick_steps(windows, times)
    fitted = float(np.mean(periods))

    # A kick's breakpoints restart the integration, which can move the ring's phase by a fixed
    # amount whatever the charge, so the null kicks' mean shift is taken off every kick.
    solver = float(np.mean(shifts[null]))
    shifts = shifts - solver
    largest = float(np.max(np.abs(shifts[single])))
    error = max(float(np.max(spread)) / math.sqrt(len(sequences)), float(np.max(np.abs(shifts[null]))))
    if error > SHIFT_ERROR * largest:
        raise ValueError(f"kick shifts uncertain: {error * 1e12:.3f} ps between node readings or "
                         f"null kicks, against {largest * 1e12:.3f} ps at most")
    isf = np.zeros(len(shifts))
    kicked = ~null
    isf[kicked] = isf_values(shifts[kicked], fitted, charge * weights[kicked], q_max)

    floor = FLOOR_SHARE * np.max(np.abs(isf[single]))
    worst = linearity_error(phases[single], isf[single], phases[doubled], isf[doubled], floor)
    if worst > LINEARITY:
        raise ValueError(f"kicks not linear: a doubled kick is off by {100 * worst:.0f}%")
    rms, dc = isf_stats(phases[single], isf[single])
    return {"phase": phases[single], "isf": isf[single], "rms": rms, "dc": dc, "charge": charge,
            "linearity": worst, "shift_error": error, "solver_shift": solver, "period": fitted}


def impulse_sensitivity(ctx, band, vctrl, free, q_max):
    period = free["period"]
    charge = KICK_SHARE * free["power"] / ctx.vdd * period / 8
    times, weights, _ = kick_schedule(free["first_edge"], period)
    stop = times[-1] + KICK_SPACING * period
    data = transient(ctx, "ring_kicks", band, vctrl, period, stop,
                     kick_source(times, charge, weights=weights))
    sequences = []
    for m in range(8):
        for edge in measure.EDGES:
            sequences.append(measure.crossings(data["time"], data[f"v(ph{m})"], ctx.vdd / 2, edge))
    try:
        return isf_from_record(sequences, times, weights, period, charge, q_max)
    except ValueError as error:
        raise ngspice.SimulationError(f"kick run: {error}") from None


# DEVICE NOISE

def check_noise(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ngspice.SimulationError(f"{name}: no noise values")
    if not np.all(np.isfinite(values)):
        raise ngspice.SimulationError(f"{name}: noise is not finite")
    if np.any(values < 0):
        raise ngspice.SimulationError(f"{name}: negative noise")
    return values


def bias_times(free, phases):
    """Bias points spread evenly over one cycle from a ph0 rising edge of the free run."""
    return free["first_edge"] + free["period"] * np.asarray(phases) / (2 * np.pi)


def bias_levels(free, phases):
    """Ring node voltages at each bias point."""
    data = free["data"]
    return [[float(np.interp(t, data["time"], data[f"v(ph{m})"])) for m in range(8)]
            for t in bias_times(free, phases)]


def noise_circuit(ctx):
    """The ring with its control source and band code, its taps loaded by their wires only.

    The divider, output buffer and bias generator sit behind the tap inverters and reach no
    held node at DC, and the divider's latches leave the operating point without a solution
    (gmin and source stepping both fail), so the noise decks leave them out. They keep
    ngspice's default solver, since KLU breaks .noise.
    """
    vdd = ctx.vdd
    lines = [f"Vring vdd_ring 0 {vdd}", "",
             "* CONTROL VOLTAGE AND BAND CODE",
             f"Vcontrol control_drive 0 {0.5 * vdd}",
             "Rcontrol control_drive vctrl 1k",
             "Cfilter vctrl 0 {0.29p*cap_scale}"]
    for bit in range(4):
        lines += [f"Vband{bit} band{bit}_drive 0 0", f"Rband{bit} band{bit}_drive band{bit} 1k"]
    lines += ["", "* RING",
              "Xring vctrl band0 band1 band2 band3 ck ckb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_ring 0 ring_vco"]
    lines += [f"Cwire_{net} {net} 0 {{wire_cap}}" for net in ("ck", "ckb")]
    return "\n".join(lines) + "\n"


def noise_deck(ctx, levels, gains, state):
    """Ring nodes held at levels; sum = sum of gain times the current into each node.

    The other ring nodes start from state, the stage nodes as in the free run and the taps on
    their DC transfer. From every node at zero the first Newton step at -40 C meets a singular
    matrix, and the gmin stepping that follows once ended with an internal drain node at -4.7 kV
    (model bench, ff_cold, wire loads doubled, schematic).
    """
    lines = [noise_circuit(ctx), "* HOLDING SOURCES AND READOUT"]
    for m, (level, gain) in enumerate(zip(levels, gains)):
        lines.append(f"Vhold{m} ph{m} 0 {level:.6f}" + (" ac 1" if m == 0 else ""))
        lines.append(f"Hnode{m} node{m} 0 Vhold{m} 1")
        lines.append(f"Hweight{m} sum{m + 1} {f'sum{m}' if m else 0} Vhold{m} {gain:.6e}")
    lines += ["", "* STARTING POINT"]
    lines += [f".nodeset v({node})={level:.6f}" for node, level in state.items()]
    return "\n".join(lines) + "\n"


def device_vectors(devices):
    names = []
    for device in devices:
        names += [f"onoise_n.xring.{device}", f"onoise_n.xring.{device}_1overf"]
    return names + ["onoise_rcontrol"]


def noise_control(ctx, band, vctrl, devices, name):
    sweep = f"dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}"
    control = settings(ctx, band, vctrl) + [
        "set sqrnoise", "set wr_singlescale", "set wr_vecnames",
        # every analysis below finds its operating point again from the same nodesets
        "op", f"print all > {name}_op.txt",
        f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
        f"let cnode = abs(imag(i(vhold0))) / (2 * pi * {CAP_FREQUENCY:g})",
        "print cnode",
        f"noise v(sum8) vhold0 {sweep} 1",
        "setplot noise1",
    ]
    vectors = ["onoise_spectrum"] + device_vectors(devices)
    for k in range(0, len(vectors), CHUNK):
        control.append(f"wrdata {name}_w{k // CHUNK}.txt " + " ".join(vectors[k:k + CHUNK]))
    for m in range(8):
        control += [f"noise v(node{m}) vhold0 {sweep}", f"setplot noise{2 * m + 3}",
                    f"wrdata {name}_n{m}.txt onoise_spectrum"]
    return "\n".join(control)


def read_noise(folder, name, chunks):
    try:
        table = {}
        for k in range(chunks):
            table.update(measure.load_wrdata(folder / f"{name}_w{k}.txt"))
        nodes = [measure.load_wrdata(folder / f"{name}_n{m}.txt")["onoise_spectrum"] for m in range(8)]
    except (ValueError, KeyError) as error:
        raise ngspice.SimulationError(f"{name}: {error}") from None
    return table, np.array(nodes)


# OPERATING POINT

OP_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_operating_point(path):
    """Node voltages and branch currents that 'print all' wrote after an op."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"no operating point file {path}")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = OP_LINE.match(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ngspice.SimulationError(f"{path} line {number}: not a name = value line")
        values[match.group(1).lower()] = value
    if not values:
        raise ngspice.SimulationError(f"{path} is empty")
    return values


def check_operating_point(name, values, levels, stages, vdd, peak_current):
    """Fail unless the held ring's operating point is the free run's state at that instant.

    Every node must lie within RAIL_MARGIN of the rails, the held nodes at their levels, the
    ring's supply current within SUPPLY_MARGIN of the free run's peak, and every stage node
    within STATE_TOLERANCE of the free run (stages). The clock taps are held to the rails only,
    since in the free run they lag the ring by a gate delay.
    """
    for m, level in enumerate(levels):
        found = values.get(f"ph{m}")
        if found is None or abs(found - level) > 1e-3:
            raise ngspice.SimulationError(f"{name}: ph{m} at {found} V in the operating point, held at {level:.4f} V")
    for node, value in values.items():
        # the readout nodes carry currents, and the BSIM-CMG thermal nodes are unused with SHMOD = 0
        if node.endswith("#branch") or node.endswith("#t") or re.fullmatch(r"(node|sum)\d+", node):
            continue
        if not -RAIL_MARGIN <= value <= vdd + RAIL_MARGIN:
            raise ngspice.SimulationError(f"{name}: node {node} at {value:.4g} V in the operating point, "
                                          f"outside the rails")
    supply = values.get("vring#branch")
    if supply is None:
        raise ngspice.SimulationError(f"{name}: no ring supply current in the operating point")
    if abs(supply) > SUPPLY_MARGIN * peak_current:
        raise ngspice.SimulationError(f"{name}: ring supply current {abs(supply):.4g} A in the operating "
                                      f"point, against {peak_current:.4g} A at most in the free run")
    worst = 0.0
    for node, level in stages.items():
        found = values.get(node)
        if found is None:
            raise ngspice.SimulationError(f"{name}: no {node} in the operating point")
        if abs(found - level) > STATE_TOLERANCE:
            raise ngspice.SimulationError(f"{name}: {node} at {found:.4f} V in the operating point, "
                                          f"{level:.4f} V in the free run")
        worst = max(worst, abs(found - level))
    return worst


def check_points(weighted, node_psd, gains):
    """Fail on a bias point whose noise departs from the others or from its own node currents.

    Each node's white noise (the top of the analysis) must lie within a factor NODE_SPREAD of
    the median over every node and point, and each point's weighted sum can never exceed the
    node currents added in phase, (sum of |gain| sqrt(S))^2.
    """
    node_psd = np.asarray(node_psd, dtype=float)
    white = node_psd[:, :, -1]
    median = float(np.median(white))
    if not median > 0:
        raise ngspice.SimulationError("node noise currents are zero")
    outside = np.argwhere((white > NODE_SPREAD * median) | (white < median / NODE_SPREAD))
    if outside.size:
        b, m = outside[0]
        raise ngspice.SimulationError(f"bias point {b}: white noise into node {m} {white[b, m]:.3g} A^2/Hz, "
                                      f"against a median of {median:.3g} over every point")
    for b, (table, nodes, point_gains) in enumerate(zip(weighted, node_psd, gains)):
        bound = np.square(np.abs(np.asarray(point_gains)) @ np.sqrt(nodes))
        excess = np.asarray(table["onoise_spectrum"], dtype=float) / bound
        if np.max(excess) > 1.001:
            raise ngspice.SimulationError(f"bias point {b}: weighted noise {np.max(excess):.3g} times its "
                                          f"node currents added in phase")


def device_noise(ctx, band, vctrl, free, kicks, ring):
    """ISF-weighted noise current of every ring device at each bias point.

    Every node's ISF is node 0's shifted by that node's phase, because the four stages are
    identical and each node of a stage is the other's complement (the clock taps load ph0 and
    ph4 by one fin each, small against the node). The weighted sum of the short-circuit
    currents into the held nodes then carries each device's effect on the phase, with its
    contributions to different nodes added coherently.
    """
    phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    levels = bias_levels(free, phases)
    stages = [stage_levels(ring, free["data"], t) for t in bias_times(free, phases)]
    curves = tap_transfer(ctx, band, vctrl, ring, levels, stages)
    devices = sorted(ring["groups"])
    vectors = ["onoise_spectrum"] + device_vectors(devices)
    chunks = -(-len(vectors) // CHUNK)
    weighted, node_psd, capacitance, all_gains, stage_error = [], [], [], [], 0.0
    for b, x in enumerate(phases):
        gains = [float(isf_at(kicks["phase"], kicks["isf"], x - 2 * np.pi * lag)) for lag in free["lags"]]
        name = f"ring_noise_b{b:02d}"
        state = {**stages[b], **tap_levels(ring, curves, levels[b])}
        log = ngspice.run(ctx, name, noise_deck(ctx, levels[b], gains, state),
                          noise_control(ctx, band, vctrl, devices, name))
        point = read_operating_point(ctx.workdir / f"{name}_op.txt")
        error = check_operating_point(name, point, levels[b], stages[b], ctx.vdd, free["peak_current"])
        stage_error = max(stage_error, error)
        capacitance.append(ngspice.measures(log, ["cnode"])["cnode"])
        table, nodes = read_noise(ctx.workdir, name, chunks)
        for key in vectors:
            check_noise(f"{name} {key}", table[key])
        check_noise(f"{name} node currents", nodes)
        weighted.append(table)
        node_psd.append(nodes)
        all_gains.append(gains)
    check_points(weighted, node_psd, all_gains)
    return phases, weighted, np.array(node_psd), np.array(capacitance), table["frequency"], stage_error


# LINEAR TIME-VARIANT COMBINATION

def white_phase_noise(weighted_psd, q_max, offsets):
    """L(f), linear, from white noise: the cycle mean of the ISF-weighted current PSD.

    weighted_psd is in A^2/Hz, a row or a value for each bias point, evenly spread over the cycle.
    """
    mean = np.mean(np.asarray(weighted_psd, dtype=float), axis=0)
    return mean / (2 * q_max ** 2 * (2 * np.pi * np.asarray(offsets)) ** 2)


def flicker_phase_noise(weighted_psd, q_max, offsets):
    """L(f), linear, from flicker: the cycle mean of the ISF-weighted noise amplitude, squared.

    The square root drops the sign of the weighted ISF, so a device that moves the phase both
    ways over the cycle comes out as an upper bound. The headers and footers move it one way
    on every edge.
    """
    amplitude = np.mean(np.sqrt(np.asarray(weighted_psd, dtype=float)), axis=0)
    return amplitude ** 2 / (2 * q_max ** 2 * (2 * np.pi * np.asarray(offsets)) ** 2)


def on_offsets(frequency, psd, offsets):
    """PSD rows resampled at the offsets, log-log between analysis points."""
    frequency = np.asarray(frequency, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if offsets.min() < frequency.min() * 0.999 or offsets.max() > frequency.max() * 1.001:
        raise ValueError("offsets outside the noise analysis")
    psd = np.atleast_2d(np.asarray(psd, dtype=float))
    floor = np.finfo(float).tiny
    return np.array([np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(row, floor))))
                     for row in psd])


def dbc(linear):
    return 10 * np.log10(np.asarray(linear, dtype=float))


def flicker_corner(offsets, thermal, flicker):
    """Offset at which the flicker part equals the thermal part, log-log, or by 1/f beyond."""
    offsets = np.asarray(offsets, dtype=float)
    thermal = np.asarray(thermal, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if offsets.size < 2 or not (np.all(thermal > 0) and np.all(flicker > 0)):
        raise ValueError("thermal and flicker parts must be positive at two offsets or more")
    ratio = np.log(flicker / thermal)
    logs = np.log(offsets)
    above = np.nonzero((ratio[:-1] >= 0) & (ratio[1:] < 0))[0]
    if above.size:
        k = above[0]
        fraction = ratio[k] / (ratio[k] - ratio[k + 1])
        return float(np.exp(logs[k] + fraction * (logs[k + 1] - logs[k])))
    # outside the offsets, flicker over thermal falls as 1/f
    end = 0 if ratio[0] < 0 else -1
    return float(offsets[end] * np.exp(ratio[end]))


def figure_of_merit(l_dbc, offset, frequency, power):
    """FoM in dBc/Hz: L at the offset, less 20 log(f0 / offset), plus 10 log(P / 1 mW)."""
    if power <= 0 or offset <= 0 or frequency <= 0:
        raise ValueError("frequency, offset and power must be positive")
    return float(l_dbc - 20 * math.log10(frequency / offset) + 10 * math.log10(power / 1e-3))


def combine(weighted, frequency, groups, q_max, offsets):
    """Thermal and flicker L(f), linear, for every group and for the control source."""
    parts = {}
    for group in GROUPS:
        members = [d for d, g in groups.items() if g == group]
        thermal = np.zeros(len(offsets))
        flicker = np.zeros(len(offsets))
        for device in members:
            total = np.array([w[f"onoise_n.xring.{device}"] for w in weighted])
            one_over_f = np.array([w[f"onoise_n.xring.{device}_1overf"] for w in weighted])
            # White noise reaches the phase from about the harmonics of the ring, so its level is
            # taken at the top of the analysis, where the bank switches' path through their
            # capacitors has opened and flicker is gone.
            white = np.maximum(total[:, -1] - one_over_f[:, -1], 0.0)
            thermal += white_phase_noise(white, q_max, offsets)
            flicker += flicker_phase_noise(on_offsets(frequency, one_over_f, offsets), q_max, offsets)
        parts[group] = (thermal, flicker)
    # the bench's control resistor is slow against the ring, so it acts through the DC part
    control = np.array([w["onoise_rcontrol"] for w in weighted])
    parts["source"] = (np.zeros(len(offsets)),
                       flicker_phase_noise(on_offsets(frequency, control, offsets), q_max, offsets))
    return parts


# ESTIMATE

def ring_phase_noise(ctx, band, vctrl_v, offsets_hz=OFFSETS):
    """Phase noise estimate of the free-running ring at one band and control voltage.

    The ring is the osc bench's, with its real loads, and vctrl is held through 1 kOhm. The
    estimate is from the ISF and .noise at the cycle's bias points, not from a periodic noise
    analysis, which ngspice does not have. Returns a dict:

    frequency_hz, period_s, power_w    free-running ring, ring_vco supply only
    swing_v, node_capacitance_f, q_max_c   ph0 swing, its mean capacitance, their product
    kick_charge_c, kick_linearity       single kick charge, worst doubled-kick departure (share)
    shift_error_s                       error of a kick's time shift (spread over nodes, null kicks)
    solver_shift_s                      shift of a kick of no charge, taken off every kick
    isf_phase_rad, isf                  sampled ISF of ph0, phase after its rising mid-rail edge
    isf_rms, isf_dc                     of that ISF
    bias_phase_rad                      phases of the .noise bias points
    stage_error_v                       largest step of a stage node from the free run to its bias point
    node_current_a2_hz                  short-circuit noise current into each node [point, node, frequency]
    noise_frequency_hz                  frequencies of that array
    offsets_hz                          the offsets asked for, within 100 kHz to 1 GHz
    l_dbc_hz, l_thermal_dbc_hz, l_flicker_dbc_hz   ring total and its parts, dBc/Hz
    l_thermal_GROUP_dbc_hz, l_flicker_GROUP_dbc_hz for GROUP in GROUPS, dBc/Hz
    l_source_dbc_hz                     the bench's control resistor, not in the ring total
    flicker_corner_hz, fom_dbc_hz, fom_thermal_dbc_hz   FoM of the total and the thermal part at 1 MHz
    """
    offsets = np.asarray(offsets_hz, dtype=float)
    ring = ring_devices(ctx.netlist.read_text())
    free = free_run(ctx, band, vctrl_v, ring)

    # q_max only scales the ISF that is reported: L depends on the shift per unit charge
    provisional = free["swing"] * 1e-15
    kicks = impulse_sensitivity(ctx, band, vctrl_v, free, provisional)
    phases, weighted, node_psd, capacitance, frequency, stage_error = device_noise(ctx, band, vctrl_v, free,
                                                                                  kicks, ring)
    q_max = float(np.mean(capacitance)) * free["swing"]
    scale = q_max / provisional

    grid = np.unique(np.concatenate([offsets, [FOM_OFFSET]]))
    parts = combine(weighted, frequency, ring["groups"], provisional, grid)
    thermal = sum(parts[g][0] for g in GROUPS)
    flicker = sum(parts[g][1] for g in GROUPS)
    total = thermal + flicker
    at = np.searchsorted(grid, FOM_OFFSET)
    pick = np.searchsorted(grid, offsets)
    frequency_hz = 1 / kicks["period"]

    result = {
        "frequency_hz": frequency_hz, "period_s": kicks["period"], "power_w": free["power"],
        "swing_v": free["swing"], "node_capacitance_f": float(np.mean(capacitance)), "q_max_c": q_max,
        "kick_charge_c": kicks["charge"], "kick_linearity": kicks["linearity"],
        "shift_error_s": kicks["shift_error"], "solver_shift_s": kicks["solver_shift"],
        "isf_phase_rad": kicks["phase"], "isf": kicks["isf"] * scale,
        "isf_rms": kicks["rms"] * scale, "isf_dc": kicks["dc"] * scale,
        "bias_phase_rad": phases, "node_current_a2_hz": node_psd, "noise_frequency_hz": frequency,
        "stage_error_v": stage_error,
        "offsets_hz": offsets,
        "l_dbc_hz": dbc(total[pick]), "l_thermal_dbc_hz": dbc(thermal[pick]),
        "l_flicker_dbc_hz": dbc(flicker[pick]),
        "l_source_dbc_hz": dbc(parts["source"][1][pick]),
        "flicker_corner_hz": flicker_corner(grid, thermal, flicker),
        "fom_dbc_hz": figure_of_merit(dbc(total[at]), FOM_OFFSET, frequency_hz, free["power"]),
        "fom_thermal_dbc_hz": figure_of_merit(dbc(thermal[at]), FOM_OFFSET, frequency_hz, free["power"]),
    }
    for group in GROUPS:
        thermal_part, flicker_part = parts[group]
        floor = np.finfo(float).tiny
        result[f"l_thermal_{group}_dbc_hz"] = dbc(np.maximum(thermal_part[pick], floor))
        result[f"l_flicker_{group}_dbc_hz"] = dbc(np.maximum(flicker_part[pick], floor))
    return result


# STAND-ALONE

def pick_band(ctx):
    """Band whose frequency at 0.5 VDD is nearest the 4.8 GHz target, by bisection.

    The frequency falls with the band code, so four or five short runs find the two bands about
    the target, against sixteen for a whole sweep.
    """
    found = {}

    def frequency(band):
        if band not in found:
            point = [(band, BAND_LEVEL * ctx.vdd)]
            found[band] = blocks.ring_frequencies(ctx, f"ring_band{band:02d}", point, 4)[0]
        return found[band]

    fast, slow = osc.BANDS[0], osc.BANDS[-1]
    while slow - fast > 1:
        middle = (fast + slow) // 2
        if frequency(middle) >= TARGET:
            fast = middle
        else:
            slow = middle
    return min((fast, slow), key=lambda band: abs(frequency(band) - TARGET))


def cpu_seconds():
    """CPU time of this process and its finished ngspice runs."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def report(result, band, vctrl, seconds, cpu):
    lines = [f"band = {band}", f"vctrl_v = {vctrl:.4f}",
             f"frequency_ghz = {result['frequency_hz'] / 1e9:.4f}",
             f"power_uw = {result['power_w'] * 1e6:.2f}",
             f"q_max_fc = {result['q_max_c'] * 1e15:.3f}",
             f"kick_charge_fc = {result['kick_charge_c'] * 1e15:.4f}",
             f"kick_linearity_pct = {100 * result['kick_linearity']:.2f}",
             f"shift_error_ps = {result['shift_error_s'] * 1e12:.4f}",
             f"solver_shift_ps = {result['solver_shift_s'] * 1e12:.4f}",
             f"isf_rms = {result['isf_rms']:.4f}", f"isf_dc = {result['isf_dc']:.4f}"]
    for offset in (1e5, 1e6, 1e7):
        k = int(np.argmin(np.abs(result["offsets_hz"] - offset)))
        tag = f"{offset / 1e6:g}mhz".replace(".", "p")
        lines += [f"l_{tag}_dbc_hz = {result['l_dbc_hz'][k]:.2f}",
                  f"l_thermal_{tag}_dbc_hz = {result['l_thermal_dbc_hz'][k]:.2f}",
                  f"l_flicker_{tag}_dbc_hz = {result['l_flicker_dbc_hz'][k]:.2f}"]
        for group in GROUPS:
            lines += [f"l_thermal_{group}_{tag}_dbc_hz = {result[f'l_thermal_{group}_dbc_hz'][k]:.2f}",
                      f"l_flicker_{group}_{tag}_dbc_hz = {result[f'l_flicker_{group}_dbc_hz'][k]:.2f}"]
        lines.append(f"l_source_{tag}_dbc_hz = {result['l_source_dbc_hz'][k]:.2f}")
    # the nodes' own short-circuit noise, averaged over the cycle, shows how far the symmetry holds
    for tag, column in (("white", -1), ("1mhz", int(np.argmin(np.abs(result["noise_frequency_hz"] - 1e6))))):
        mean = result["node_current_a2_hz"][:, :, column].mean(axis=0)
        lines.append(f"node_{tag}_spread_pct = {100 * np.ptp(mean) / mean.mean():.2f}")
    lines += [f"stage_error_mv = {result['stage_error_v'] * 1e3:.2f}",
              f"flicker_corner_mhz = {result['flicker_corner_hz'] / 1e6:.3f}",
              f"fom_dbc_hz = {result['fom_dbc_hz']:.2f}",
              f"fom_thermal_dbc_hz = {result['fom_thermal_dbc_hz']:.2f}",
              f"run_time_s = {seconds:.1f}", f"cpu_time_s = {cpu:.1f}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--band", type=int, help="band code (default: nearest 4.8 GHz at 0.5 VDD)")
    parser.add_argument("--vctrl", type=float, help="control voltage in V (default 0.5 VDD)")
    own, rest = parser.parse_known_args(argv)
    ctx = ngspice.from_environment(CELLS, __file__, rest)
    started, cpu = time.monotonic(), cpu_seconds()
    band = pick_band(ctx) if own.band is None else own.band
    vctrl = BAND_LEVEL * ctx.vdd if own.vctrl is None else own.vctrl
    result = ring_phase_noise(ctx, band, vctrl, OFFSETS)
    # the loop noise estimate reads this file with its --ring option
    plain = {key: value.tolist() if isinstance(value, np.ndarray) else value for key, value in result.items()}
    (ctx.workdir / "ring_noise.json").write_text(json.dumps(plain, indent=1) + "\n")
    print(report(result, band, vctrl, time.monotonic() - started, cpu_seconds() - cpu))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"ring_noise failed: {error}", file=sys.stderr)
        sys.exit(1)
