"""Charge pump UP against DN, and current against code, over the control range."""

import sys

import numpy as np

from benches import measure, ngspice

CELLS = ["charge_pump", "bias_gen", "pump_logic"]
CODES = (8, 33, 63)
CODE_REFERENCE = 33
RANGE = (0.35, 0.65)         # share of VDD
POINTS = 13                  # figure grid on RANGE
SWEEP = (0.33, 0.67, 0.02)   # share of VDD, DC sweep of the output source
SOURCE_OHMS = 100
RAMP = 20e-9                 # supply and inputs rise together from zero
MAX_STEP = 50e-12            # 0.2 ns steps end in NaN during start-up at ff_cold
KEPT = 1e-9                  # start-up kept at its end, for the node set

# At 100 ns the slowest cases (code 8 UP, ss_hot) were within 0.6% of their current at 200 ns,
# and every other case within 0.2% (pump_match with a 200 ns start-up, every corner, schematic).
# The start-up only has to bring the DC solution into the right state, and SETTLED checks that.
# With the ss devices at -40 C the bias starts later, and code 8 DN was still 8% high at 100 ns
# and within 0.1% at 150 ns, so a case that misses SETTLED is started again over 200 ns.
STARTS = (100e-9, 200e-9)
SETTLED = 0.02               # DC current at the first level against the end of the start-up

# ONE START-UP FOR EVERY CASE
# The start-up only has to bring each DC sweep into the right state, and SETTLED checks that, so one
# transient a direction takes every code and x2 in turn and each sweep is set from the end of its own
# segment. A step of x2 or code leaves the bias running, and SEGMENT after it every case met SETTLED
# at tt, ss_hot and ff_cold. A case that misses it runs again with its own start-up over STARTS. A
# step from UP to DN stopped the time step on node up0 at tt, so the directions do not share one.
# Code 8 comes first, since its weak mirrors settle slowest: after a step from code 63, code 8 with x2
# low missed SETTLED by 2.2% at ss_hot 40 ns later.
ORDER = ((8, 0), (8, 1), (33, 1), (33, 0), (63, 0), (63, 1))   # (code, x2), one start-up a direction
SEGMENT = 40e-9
PIN_EDGE = 3e-9              # 1 ns code edges stopped the model bench's pump runs at ff_cold
READ_GRID = 1e-9             # the start-up is read on this grid, at the end of each segment

# The nodes between the two switches of an off DAC bit barely conduct at -40 C, and without a
# shunt the DC sweep failed part-way at ff_cold (code 8, x2 low, UP on; 1 pS failed too).
# 10 pS on every node moves under 8 pA a node, about 2e-6 of the pump current at code 8.
SHUNT_OHMS = 1e11
SWEEP_ITERATIONS = 1000

# Pump 1 with x2 both ways, pump 2 with x2 tied low as in the loop
PUMPS = (("p1", 0), ("p1", 1), ("p2", 0))


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def cases():
    for code in CODES:
        for x2 in (0, 1):
            for direction in ("up", "dn"):
                yield code, x2, direction


def case_name(code, x2, direction):
    return f"pump_match_c{code}_x{x2}_{direction}"


def levels(vdd):
    count = int(round((SWEEP[1] - SWEEP[0]) / SWEEP[2])) + 1
    return np.linspace(SWEEP[0], SWEEP[1], count) * vdd


def ramp(level):
    return f"DC {level:.5f} PWL(0 0 {RAMP:.4e} {level:.5f})"


def pin_levels(code, x2, direction):
    """Logic level (0 or 1) of every input pin of one case."""
    pins = {"up0": 0, "up90": 0, "up180": 0, "up270": 0,
            "dn0": 0, "dn90": 0, "dn180": 0, "dn270": 0, "pump2_en": 1, "x2": x2}
    pins[f"{direction}0"] = 1
    pins[f"{direction}90"] = 1
    pins.update({f"code{k}": bit for k, bit in enumerate(bits(code, 6))})
    return pins


def segment_ends(count):
    """End (s) of each start-up segment: the first settles from the supply ramp, the rest from a step."""
    return [STARTS[0] + SEGMENT * index for index in range(count)]


def staged(levels, ends):
    """PWL of a pin that takes levels[k] (V) in segment k, rising with the supply in the first."""
    points = [f"0 0 {RAMP:.4e} {levels[0]:.5f}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = ends[index - 1]
            points.append(f"{start:.4e} {levels[index - 1]:.5f} {start + PIN_EDGE:.4e} {levels[index]:.5f}")
    return f"DC {levels[0]:.5f} PWL({' '.join(points)})"


def body(vdd, code, x2, direction):
    """Deck of one case, whose pins rise with the supply and then hold."""
    return circuit(vdd, {pin: ramp(level * vdd) for pin, level in pin_levels(code, x2, direction).items()})


def staged_body(vdd, direction, order=ORDER):
    """Deck of the shared start-up of one direction, one segment a (code, x2) of order."""
    ends = segment_ends(len(order))
    cases = [pin_levels(code, x2, direction) for code, x2 in order]
    return circuit(vdd, {pin: staged([case[pin] * vdd for case in cases], ends) for pin in cases[0]})


def circuit(vdd, pin_sources):
    # In the start-up transient the supply and every input rise together from zero, because a
    # DC operating point with the supply up does not converge at ff_cold with both pumps in the
    # deck. The DC sweep takes the DC levels, with every node set from the end of that start-up.
    lines = []

    # LOGIC INPUTS AND CODES
    for pin, source in pin_sources.items():
        lines.append(f"V{pin} {pin}_src 0 {source}")
        lines.append(f"R{pin} {pin}_src {pin} 1k")

    # CELLS
    lines.append("Xlogic up0 up90 up180 up270 dn0 dn90 dn180 dn270 pump2_en up1 dn1 up2 dn2 overlap"
                 " vdd vss pump_logic")
    codes = " ".join(f"code{k}" for k in range(6))
    lines.append(f"Xcp1 up1 dn1 x2 {codes} pb0 pb1 pb2 pb3 out1 vdd vss charge_pump")
    lines.append(f"Xcp2 up2 dn2 vss {codes} pb0 pb1 pb2 pb3 out2 vdd vss charge_pump")
    lines.append("Xbias pb0 pb1 pb2 pb3 vdd vss bias_gen")

    # OUTPUT SOURCE
    # One source holds both pump outputs, each through its own resistor,
    # and each current is read against the voltage at its own pin.
    lines.append(f"Vout out_src 0 {ramp(levels(vdd)[0])}")
    lines.append("Vsense1 out_src out1_s 0")
    lines.append(f"Rout1 out1_s out1 {SOURCE_OHMS}")
    lines.append("Vsense2 out_src out2_s 0")
    lines.append(f"Rout2 out2_s out2 {SOURCE_OHMS}")

    # SUPPLY AND LOADS
    # Gear integration. With trapezoidal steps the start-up at ff_cold ended in
    # NaN node voltages, and with backward Euler the steered code 63 start-up
    # ended in "timestep too small" at 28 ns.
    lines.append(".option method=gear maxord=2")
    lines.append(f"Vdd vdd 0 {ramp(vdd)}")
    lines.append("Vss vss 0 0")
    for net in ("pb0", "pb1", "pb2", "pb3", "up1", "dn1", "up2", "dn2", "overlap",
                "out1", "out2"):
        lines.append(f"Cw_{net} {net} vss {{wire_cap}}")
    return "\n".join(lines)


def start_control(name, stop):
    return "\n".join([
        "set wr_singlescale", "set wr_vecnames",
        f"tran {MAX_STEP:.3e} {stop:.4e} {stop - KEPT:.4e} {MAX_STEP:.3e}",
        f"wrdata {name}.txt allv i(vsense1) i(vsense2)",
    ])


def staged_control(name, ends):
    # the start-up is interpolated onto READ_GRID, whose points include every segment end
    return "\n".join([
        "set wr_singlescale", "set wr_vecnames",
        f"tran {READ_GRID:.3e} {ends[-1]:.4e} 0 {MAX_STEP:.3e}",
        "linearize",
        f"wrdata {name}.txt allv i(vsense1) i(vsense2)",
    ])


def sweep_control(vdd, name):
    grid = levels(vdd)
    step = (grid[-1] - grid[0]) / (len(grid) - 1)
    return "\n".join([
        "set wr_singlescale", "set wr_vecnames",
        f"dc Vout {grid[0]:.6f} {grid[-1] + step / 2:.6f} {step:.6f}",
        "let i1 = i(Vsense1)", "let i2 = i(Vsense2)",
        "let v1 = v(out1)", "let v2 = v(out2)",
        f"wrdata {name}.txt i1 i2 v1 v2",
    ])


def read_state(path, stop):
    """Node voltages and source currents at the end of a start-up to stop (s).

    Returns ({node: volts}, (i1, i2)) with the sense source currents in amperes. The
    device-internal nodes of the compact model (names with #) are left to the solver.
    """
    try:
        data = measure.load_wrdata(path)
    except ValueError as error:
        raise ngspice.SimulationError(str(error)) from None
    currents = []
    for source in ("i(vsense1)", "i(vsense2)"):
        if source not in data:
            raise ngspice.SimulationError(f"{path} has no {source}")
        currents.append(float(data[source][-1]))
    if data["time"][-1] < stop * (1 - 1e-6):
        raise ngspice.SimulationError(f"start-up in {path} stops at {data['time'][-1]:.3e} s")
    nodes = {name: float(values[-1]) for name, values in data.items()
             if name != "time" and not name.startswith("i(") and "#" not in name}
    if not nodes:
        raise ngspice.SimulationError(f"{path} holds no node voltage")
    return nodes, tuple(currents)


def read_states(path, ends):
    """read_state at each segment end (s) of a start-up read on READ_GRID: [(nodes, currents)]."""
    try:
        data = measure.load_wrdata(path)
    except ValueError as error:
        raise ngspice.SimulationError(str(error)) from None
    for source in ("i(vsense1)", "i(vsense2)"):
        if source not in data:
            raise ngspice.SimulationError(f"{path} has no {source}")
    time = data["time"]
    names = [name for name in data if name != "time" and not name.startswith("i(") and "#" not in name]
    if not names:
        raise ngspice.SimulationError(f"{path} holds no node voltage")
    states = []
    for end in ends:
        row = int(np.argmin(np.abs(time - end)))
        if abs(time[row] - end) > READ_GRID * 1e-3:
            raise ngspice.SimulationError(f"start-up in {path} has no point at {end:.4e} s")
        nodes = {name: float(data[name][row]) for name in names}
        states.append((nodes, (float(data["i(vsense1)"][row]), float(data["i(vsense2)"][row]))))
    return states


def node_set(nodes):
    return "\n".join(f".nodeset v({name})={level:.9g}" for name, level in sorted(nodes.items()))


def sweep_options():
    return f".option rshunt={SHUNT_OHMS:g} itl1={SWEEP_ITERATIONS} itl2={SWEEP_ITERATIONS}"


def read_sweep(path, vdd):
    """Pump output currents (A, positive into out) on the figure grid.

    The file holds the source level, then i1 i2 v1 v2, one row a sweep level. Returns the
    grid, {pump: current array} and the source currents (i1, i2) at the first level.
    """
    if not path.exists():
        raise ngspice.SimulationError(f"sweep output missing: {path}")
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if header[1:] != ["i1", "i2", "v1", "v2"]:
            raise ngspice.SimulationError(f"unexpected columns in {path}: {header}")
        try:
            for line in handle:
                rows.append([float(field) for field in line.split()])
        except ValueError:
            raise ngspice.SimulationError(f"garbled sweep in {path}") from None
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != 5 or not np.all(np.isfinite(data)):
        raise ngspice.SimulationError(f"garbled sweep in {path}: shape {data.shape}")
    expected = levels(vdd)
    if len(data) != len(expected) or not np.allclose(data[:, 0], expected, atol=1e-5):
        raise ngspice.SimulationError(f"sweep in {path} has {len(data)} levels, not the {len(expected)} asked")
    samples = [data[:, k] for k in range(1, 5)]

    grid = np.linspace(RANGE[0], RANGE[1], POINTS) * vdd
    result = {}
    for pump, current, voltage in (("p1", 0, 2), ("p2", 1, 3)):
        order = np.argsort(samples[voltage])
        v = samples[voltage][order]
        if v[0] > grid[0] or v[-1] < grid[-1]:
            raise ngspice.SimulationError(f"sweep in {path} does not cover the control range")
        # The source current flows out of the pin, so the pump's own current is the negative.
        result[pump] = np.interp(grid, v, -samples[current][order])
    return grid, result, (float(data[0, 1]), float(data[0, 2]))


def settled_error(start, swept, case):
    """None when the DC solution is the state the start-up reached within SETTLED, else why not."""
    for pump, before, after in zip(("p1", "p2"), start, swept):
        if not abs(after - before) <= SETTLED * abs(after):
            return (f"{case}: {pump} DC current {after * 1e6:.3f} uA at the first level is not the"
                    f" {before * 1e6:.3f} uA that the start-up reached")
    return None


def sweep_from(ctx, case, nodes, start_currents, origin):
    """Currents of one case from a DC sweep set from nodes, or None where SETTLED is missed."""
    name = case_name(*case)
    (ctx.workdir / f"{name}.txt").unlink(missing_ok=True)
    sweep_deck = "\n".join([body(ctx.vdd, *case), sweep_options(), node_set(nodes)])
    ngspice.run(ctx, name, sweep_deck, sweep_control(ctx.vdd, name))
    _, result, swept = read_sweep(ctx.workdir / f"{name}.txt", ctx.vdd)
    error = settled_error(start_currents, swept, f"{name} after {origin}")
    if error is not None:
        print(error, file=sys.stderr)
        return None
    return result


def sweep_all(ctx, order=ORDER):
    """{case: currents} of every case, from the shared start-ups and, where those miss, their own."""
    ends = segment_ends(len(order))
    results = {}
    for direction in ("up", "dn"):
        name = f"pump_match_start_{direction}"
        (ctx.workdir / f"{name}.txt").unlink(missing_ok=True)
        ngspice.run(ctx, name, staged_body(ctx.vdd, direction, order), staged_control(name, ends))
        states = read_states(ctx.workdir / f"{name}.txt", ends)
        for (code, x2), (nodes, currents), end in zip(order, states, ends):
            case = (code, x2, direction)
            result = sweep_from(ctx, case, nodes, currents, f"the shared start-up to {end * 1e9:.0f} ns")
            results[case] = sweep_case(ctx, *case) if result is None else result
    return results


def sweep_case(ctx, code, x2, direction):
    """Currents of one case on the figure grid, {pump: array}, from the first start-up that settles."""
    name = case_name(code, x2, direction)
    deck = body(ctx.vdd, code, x2, direction)
    start = f"{name}_start"
    for stop in STARTS:
        for run in (start, name):
            (ctx.workdir / f"{run}.txt").unlink(missing_ok=True)
        ngspice.run(ctx, start, deck, start_control(start, stop))
        nodes, start_currents = read_state(ctx.workdir / f"{start}.txt", stop)
        sweep_deck = "\n".join([deck, sweep_options(), node_set(nodes)])
        ngspice.run(ctx, name, sweep_deck, sweep_control(ctx.vdd, name))
        _, result, swept = read_sweep(ctx.workdir / f"{name}.txt", ctx.vdd)
        error = settled_error(start_currents, swept, f"{name} after {stop * 1e9:.0f} ns")
        if error is None:
            return result
        print(error, file=sys.stderr)
    raise ngspice.SimulationError(error)


def figures(currents):
    """Worst mismatch per grid point and the code error (both %).

    currents maps (pump, x2, code, direction) to a current array, signed as
    delivered into out, so DN is negative.
    """
    mismatch = []
    code_error = 0.0
    for pump, x2 in PUMPS:
        for code in CODES:
            up = currents[(pump, x2, code, "up")]
            dn = -currents[(pump, x2, code, "dn")]
            if np.any(up <= 0) or np.any(dn <= 0):
                raise ValueError(f"pump {pump} x2={x2} code {code} has a current of the wrong sign")
            mismatch.append(np.abs(up - dn) / ((up + dn) / 2) * 100)
        for direction in ("up", "dn"):
            reference = np.abs(currents[(pump, x2, CODE_REFERENCE, direction)]) / CODE_REFERENCE
            for code in CODES:
                per_code = np.abs(currents[(pump, x2, code, direction)]) / code
                code_error = max(code_error, float(np.max(np.abs(per_code / reference - 1) * 100)))
    return np.max(np.array(mismatch), axis=0), code_error


def main():
    ctx = ngspice.from_environment(CELLS, __file__)

    swept = sweep_all(ctx)
    currents = {}
    for code, x2, direction in cases():
        result = swept[(code, x2, direction)]
        currents[("p1", x2, code, direction)] = result["p1"]
        if x2 == 0:
            currents[("p2", 0, code, direction)] = result["p2"]
    worst, code_error = figures(currents)

    middle = POINTS // 2
    print(f"mismatch_max_pct = {float(np.max(worst)):.3f}")
    print(f"code_error_max_pct = {code_error:.3f}")
    for code in CODES:
        print(f"icp{code}_ua = {currents[('p1', 0, code, 'up')][middle] * 1e6:.3f}")
    print(f"mismatch_at_035_pct = {worst[0]:.3f}")
    print(f"mismatch_at_050_pct = {worst[middle]:.3f}")
    print(f"mismatch_at_065_pct = {worst[-1]:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"pump_match failed: {error}", file=sys.stderr)
        sys.exit(1)
