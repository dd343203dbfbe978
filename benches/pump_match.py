"""Charge pump UP against DN, and current against code, over the control range."""

import sys

import numpy as np

from benches import ngspice

CELLS = ["charge_pump", "bias_gen", "pump_logic"]
CODES = (8, 33, 63)
CODE_REFERENCE = 33
RANGE = (0.35, 0.65)         # share of VDD
POINTS = 13                  # figure grid on RANGE
SWEEP = (0.33, 0.67, 0.02)   # share of VDD, staircase of the output source
SOURCE_OHMS = 100
RAMP = 20e-9                 # supply and inputs rise together from zero
START = 200e-9               # bias_gen and the reference holds settle within 100 ns at ss_hot
DWELL = 20e-9                # per staircase step, read at its end
EDGE = 1e-9
MAX_STEP = 50e-12             # 0.2 ns steps end in NaN during start-up at ff_cold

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


def sample_times(vdd):
    return START + DWELL * (np.arange(len(levels(vdd))) + 1) - EDGE


def staircase(vdd):
    points = ["0 0", f"{RAMP:.4e} {levels(vdd)[0]:.5f}"]
    time = START
    for level in levels(vdd):
        points.append(f"{time:.4e} {level:.5f}")
        time += DWELL
        points.append(f"{time - EDGE:.4e} {level:.5f}")
    return "PWL(" + " ".join(points) + ")"


def ramp(level):
    return f"PWL(0 0 {RAMP:.4e} {level:.5f})"


def body(vdd, code, x2, direction):
    # The supply and every input start at zero and rise together. A DC operating
    # point with the supply up does not converge at ff_cold with both pumps in the deck.
    lines = []

    # LOGIC INPUTS AND CODES
    pins = {"up0": 0, "up90": 0, "up180": 0, "up270": 0,
            "dn0": 0, "dn90": 0, "dn180": 0, "dn270": 0, "pump2_en": 1, "x2": x2}
    pins[f"{direction}0"] = 1
    pins[f"{direction}90"] = 1
    pins.update({f"code{k}": bit for k, bit in enumerate(bits(code, 6))})
    for pin, level in pins.items():
        lines.append(f"V{pin} {pin}_src 0 {ramp(level * vdd)}")
        lines.append(f"R{pin} {pin}_src {pin} 1k")

    # CELLS
    lines.append("Xlogic up0 up90 up180 up270 dn0 dn90 dn180 dn270 pump2_en up1 dn1 up2 dn2 overlap"
                 " vdd vss pump_logic")
    codes = " ".join(f"code{k}" for k in range(6))
    lines.append(f"Xcp1 up1 dn1 x2 {codes} pb0 pb1 pb2 pb3 out1 vdd vss charge_pump")
    lines.append(f"Xcp2 up2 dn2 vss {codes} pb0 pb1 pb2 pb3 out2 vdd vss charge_pump")
    lines.append("Xbias pb0 pb1 pb2 pb3 vdd vss bias_gen")

    # OUTPUT SOURCE
    # One staircase holds both pump outputs, each through its own resistor,
    # and each current is read against the voltage at its own pin.
    lines.append(f"Vout out_src 0 {staircase(vdd)}")
    lines.append("Vsense1 out_src out1_s 0")
    lines.append(f"Rout1 out1_s out1 {SOURCE_OHMS}")
    lines.append("Vsense2 out_src out2_s 0")
    lines.append(f"Rout2 out2_s out2 {SOURCE_OHMS}")

    # SUPPLY AND LOADS
    # First-order integration: with trapezoidal steps the start-up at ff_cold
    # ends in NaN node voltages and "timestep too small".
    lines.append(".option maxord=1")
    lines.append(f"Vdd vdd 0 {ramp(vdd)}")
    lines.append("Vss vss 0 0")
    for net in ("pb0", "pb1", "pb2", "pb3", "up1", "dn1", "up2", "dn2", "overlap",
                "out1", "out2"):
        lines.append(f"Cw_{net} {net} vss {{wire_cap}}")
    return "\n".join(lines)


def control(vdd, name):
    stop = sample_times(vdd)[-1] + EDGE
    return "\n".join([
        "set wr_singlescale", "set wr_vecnames",
        f"tran {MAX_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}",
        "let i1 = i(Vsense1)", "let i2 = i(Vsense2)",
        "let v1 = v(out1)", "let v2 = v(out2)",
        f"wrdata {name}.txt i1 i2 v1 v2",
    ])


def read_sweep(path, vdd):
    """Pump output currents (A, positive into out) on the figure grid.

    The file holds time, then i1 i2 v1 v2. Each is read at the end of every
    staircase step. Returns the grid and {pump: current array}.
    """
    if not path.exists():
        raise ngspice.SimulationError(f"sweep output missing: {path}")
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if header[1:] != ["i1", "i2", "v1", "v2"]:
            raise ngspice.SimulationError(f"unexpected columns in {path}: {header}")
        for line in handle:
            rows.append([float(field) for field in line.split()])
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != 5 or not np.all(np.isfinite(data)):
        raise ngspice.SimulationError(f"garbled sweep in {path}: shape {data.shape}")
    times = sample_times(vdd)
    if data[-1, 0] < times[-1]:
        raise ngspice.SimulationError(f"sweep in {path} stops at {data[-1, 0]:.3e} s")
    samples = [np.interp(times, data[:, 0], data[:, k]) for k in range(1, 5)]

    grid = np.linspace(RANGE[0], RANGE[1], POINTS) * vdd
    result = {}
    for pump, current, voltage in (("p1", 0, 2), ("p2", 1, 3)):
        order = np.argsort(samples[voltage])
        v = samples[voltage][order]
        if v[0] > grid[0] or v[-1] < grid[-1]:
            raise ngspice.SimulationError(f"sweep in {path} does not cover the control range")
        # The source current flows out of the pin, so the pump's own current is the negative.
        result[pump] = np.interp(grid, v, -samples[current][order])
    return grid, result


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
    vdd = ctx.vdd

    currents = {}
    for code, x2, direction in cases():
        name = case_name(code, x2, direction)
        (ctx.workdir / f"{name}.txt").unlink(missing_ok=True)
        ngspice.run(ctx, name, body(vdd, code, x2, direction), control(vdd, name))
        _, result = read_sweep(ctx.workdir / f"{name}.txt", vdd)
        currents[("p1", x2, code, direction)] = result["p1"]
        if x2 == 0:
            currents[("p2", 0, code, direction)] = result["p2"]
    worst, code_error = figures(currents)

    middle = POINTS // 2
    icp = currents[("p1", 0, CODE_REFERENCE, "up")][middle]
    print(f"mismatch_max_pct = {float(np.max(worst)):.3f}")
    print(f"code_error_max_pct = {code_error:.3f}")
    print(f"icp33_ua = {icp * 1e6:.3f}")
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
