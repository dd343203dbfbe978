"""Charge pump UP against DN, and current against code, over the control range."""

import sys

import numpy as np

from model import ngspice

CELLS = ["charge_pump", "bias_gen", "pump_logic"]
CODES = (8, 33, 63)
CODE_REFERENCE = 33
RANGE = (0.35, 0.65)     # share of VDD
POINTS = 13              # on the range, for the figures
SWEEP = (0.33, 0.67, 0.005)
SOURCE_OHMS = 100

# Pump 1 with x2 both ways, pump 2 with x2 tied low as in the loop
PUMPS = (("p1", 0), ("p1", 1), ("p2", 0))


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def body(vdd):
    lines = []

    # LOGIC INPUTS AND CODES
    # DC levels through 1 kOhm, as the logic's outputs drive them.
    pins = ["up0", "up90", "up180", "up270", "dn0", "dn90", "dn180", "dn270",
            "pump2_en", "x2"] + [f"code{k}" for k in range(6)]
    for pin in pins:
        lines.append(f"V{pin} {pin}_src 0 0")
        lines.append(f"R{pin} {pin}_src {pin} 1k")

    # CELLS
    lines.append("Xlogic up0 up90 up180 up270 dn0 dn90 dn180 dn270 pump2_en up1 dn1 up2 dn2 overlap"
                 " vdd vss pump_logic")
    codes = " ".join(f"code{k}" for k in range(6))
    lines.append(f"Xcp1 up1 dn1 x2 {codes} pb0 pb1 pb2 pb3 out1 vdd vss charge_pump")
    lines.append(f"Xcp2 up2 dn2 vss {codes} pb0 pb1 pb2 pb3 out2 vdd vss charge_pump")
    lines.append("Xbias pb0 pb1 pb2 pb3 vrb vp35 vp50 vp65 vdd vss bias_gen")

    # OUTPUT SOURCES
    # One swept source holds both pump outputs, each through its own resistor,
    # and each current is read against the voltage at its own pin.
    lines.append("Vout out_src 0 0")
    lines.append(f"Vsense1 out_src out1_s 0")
    lines.append(f"Rout1 out1_s out1 {SOURCE_OHMS}")
    lines.append(f"Vsense2 out_src out2_s 0")
    lines.append(f"Rout2 out2_s out2 {SOURCE_OHMS}")

    # SUPPLY AND LOADS
    lines.append(f"Vdd vdd 0 {vdd}")
    lines.append("Vss vss 0 0")
    lines.append("Cvrb vrb vss 2f")
    for net in ("pb0", "pb1", "pb2", "pb3", "up1", "dn1", "up2", "dn2", "overlap",
                "out1", "out2", "vp35", "vp50", "vp65"):
        lines.append(f"Cw_{net} {net} vss {{wire_cap}}")
    return "\n".join(lines)


def cases():
    for code in CODES:
        for x2 in (0, 1):
            for direction in ("up", "dn"):
                yield code, x2, direction


def control(vdd):
    lines = ["set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    start, stop, step = (share * vdd for share in SWEEP)
    for code, x2, direction in cases():
        for k, bit in enumerate(bits(code, 6)):
            lines.append(f"alter Vcode{k} dc={bit * vdd}")
        lines.append(f"alter Vx2 dc={x2 * vdd}")
        lines.append(f"alter Vpump2_en dc={vdd}")
        for name in ("up0", "up90", "dn0", "dn90"):
            level = vdd if name.startswith(direction) else 0
            lines.append(f"alter V{name} dc={level}")
        lines.append(f"dc Vout {start:.6f} {stop:.6f} {step:.6f}")
        lines.append("let i1 = i(Vsense1)")
        lines.append("let i2 = i(Vsense2)")
        lines.append("let v1 = v(out1)")
        lines.append("let v2 = v(out2)")
        lines.append(f"wrdata {sweep_file(code, x2, direction)} i1 i2 v1 v2")
    return "\n".join(lines)


def sweep_file(code, x2, direction):
    return f"sweep_c{code}_x{x2}_{direction}.txt"


def read_sweep(path, vdd):
    """Pump output currents (A, positive into out) on the figure grid of one sweep file.

    Columns are the source voltage, then i1 i2 v1 v2. Returns {pump: current array}.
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
    expected = int(round((SWEEP[1] - SWEEP[0]) / SWEEP[2])) + 1
    if data.ndim != 2 or data.shape != (expected, 5) or not np.all(np.isfinite(data)):
        raise ngspice.SimulationError(f"garbled sweep in {path}: shape {data.shape}")
    grid = np.linspace(RANGE[0], RANGE[1], POINTS) * vdd
    result = {}
    for pump, current, voltage in (("p1", 1, 3), ("p2", 2, 4)):
        order = np.argsort(data[:, voltage])
        v = data[order, voltage]
        if v[0] > grid[0] or v[-1] < grid[-1]:
            raise ngspice.SimulationError(f"sweep in {path} does not cover the control range")
        # The source current flows out of the pin, so the pump's own current is the negative.
        result[pump] = np.interp(grid, v, -data[order, current])
    return grid, result


def figures(currents):
    """Mismatch and code error (both %) from {(pump, x2, code, direction): current array}.

    Currents are signed as delivered into out, so DN is negative.
    """
    mismatch = {}
    code_error = 0.0
    for pump, x2 in PUMPS:
        for code in CODES:
            up = currents[(pump, x2, code, "up")]
            dn = -currents[(pump, x2, code, "dn")]
            if np.any(up <= 0) or np.any(dn <= 0):
                raise ValueError(f"pump {pump} x2={x2} code {code} has a current of the wrong sign")
            mismatch[(pump, x2, code)] = np.abs(up - dn) / ((up + dn) / 2) * 100
        for direction in ("up", "dn"):
            reference = np.abs(currents[(pump, x2, CODE_REFERENCE, direction)]) / CODE_REFERENCE
            for code in CODES:
                per_code = np.abs(currents[(pump, x2, code, direction)]) / code
                code_error = max(code_error, float(np.max(np.abs(per_code / reference - 1) * 100)))
    worst = np.max(np.array(list(mismatch.values())), axis=0)
    return worst, code_error


def main():
    ctx = ngspice.from_environment(CELLS, __file__)
    vdd = ctx.vdd
    for code, x2, direction in cases():
        (ctx.workdir / sweep_file(code, x2, direction)).unlink(missing_ok=True)
    ngspice.run(ctx, "pump_match", body(vdd), control(vdd))

    currents = {}
    for code, x2, direction in cases():
        grid, result = read_sweep(ctx.workdir / sweep_file(code, x2, direction), vdd)
        for pump, pump_x2 in PUMPS:
            if pump_x2 == x2 or pump == "p2":
                currents.setdefault((pump, pump_x2, code, direction), result[pump])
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
