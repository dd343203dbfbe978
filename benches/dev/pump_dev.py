"""Stability of the charge pump's local loops: both reference holds and the dump buffer."""

import argparse
import concurrent.futures
import pathlib
import re
import sys

import numpy as np

from benches import ngspice

CELLS = ["charge_pump", "bias_gen", "loop_filter"]

CODES = (8, 33, 63)
LEVELS = (0.35, 0.5, 0.65)   # share of VDD on out, from the filter's own preset
LOOPS = ("up", "dn", "dump")
SWEEP = (1e6, 1e11, 20)      # Hz, Hz, points a decade
JOBS = 2                     # the machine is shared

# Corner name, overrides; the last two are the crossings of benches/crossings.py
CONDITIONS = {
    "tt": ("tt", {}),
    "ss_hot": ("ss_hot", {}),
    "ff_cold": ("ff_cold", {}),
    "slow_cold": ("ss_hot", {"temp": -40.0}),
    "fast_hot_low_supply": ("ff_cold", {"temp": 125.0, "vdd": 0.665}),
}

# Each loop is broken at the gate that reads it back, between the node (driver side) and
# the gate (load side). The two injections together account for the gate's load on the node.
BREAKS = {
    "up": ("Nm108", "rd_up"),
    "dn": ("Nm112", "rd_dn"),
    "dump": ("Nm103", "dump"),
}


# LOOP GAIN

def loop_gain(voltage_ratio, current_ratio):
    """Middlebrook's loop gain from the voltage and the current injection at one break.

    voltage_ratio is -v(driver side)/v(load side) with a series source, current_ratio
    the current into the driver side over the current into the load side with a shunt
    source. Both are complex arrays over frequency; T is positive at DC in a stable
    negative-feedback loop.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape or tv.ndim != 1 or tv.size < 2:
        raise ValueError("voltage and current ratios must be arrays of one equal length")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise ValueError("loop gain ratios hold a non-finite value")
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequency, gain):
    """(crossover Hz, phase margin deg, DC gain dB) at the worst unity-gain crossing.

    The margin at each crossing is 180 degrees plus the phase, wrapped into -180 to 180, so
    a crossing above a resonance with the phase past -180 reads negative. A loop whose gain
    never falls through 1 is an error, as is a loop with no gain above 1, since neither has
    a margin to read.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.ndim != 1 or frequency.size < 2:
        raise ValueError("frequency and gain must be arrays of one equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise ValueError("frequency or gain holds a non-finite value")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise")
    if np.any(gain == 0):
        raise ValueError("gain holds an exact zero")

    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.angle(gain))
    if magnitude[0] <= 0:
        raise ValueError(f"loop gain at {frequency[0]:.3g} Hz is {magnitude[0]:.1f} dB, no crossover")
    crossings = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if crossings.size == 0:
        raise ValueError(f"loop gain stays above 1 up to {frequency[-1]:.3g} Hz")

    worst = None
    for k in crossings:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        log_f = np.log10(frequency[k]) + share * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
        step = (phase[k + 1] - phase[k] + 180) % 360 - 180
        margin = (phase[k] + share * step) % 360 - 180
        if worst is None or margin < worst[1]:
            worst = (10 ** log_f, margin)
    return worst[0], worst[1], magnitude[0]


# DECK

def broken_cell(netlist):
    """The cell netlist with charge_pump's three loops taken out to ports of charge_pump_loops."""
    text = netlist
    start = text.find(".subckt charge_pump ")
    end = text.find(".ends charge_pump", start)
    if start < 0 or end < 0:
        raise ngspice.SimulationError("charge_pump subcircuit not found in the cell netlist")
    cell = text[start:end]
    header, rest = cell.split("\n", 1)
    ports = []
    for name, (device, node) in BREAKS.items():
        pattern = re.compile(rf"^({device}\s+\S+\s+){node}(\s)", re.MULTILINE)
        rest, count = pattern.subn(rf"\g<1>brk_{name}\g<2>", rest)
        if count != 1:
            raise ngspice.SimulationError(f"gate of {device} on {node} not found in charge_pump")
        ports += [node, f"brk_{name}"]
    header = header.replace(".subckt charge_pump ", ".subckt charge_pump_loops ", 1) + " " + " ".join(ports)
    loops = header + "\n" + rest + ".ends charge_pump_loops\n"
    return text + "\n" + loops


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def body(vdd, code, x2, level):
    # 10 Gohm on every node. Without it the operating point failed at ff_cold and at the
    # slow and cold crossing, and 1 Tohm was not enough there. It is well above the output
    # resistance of the reference drains, so it leaves the crossovers alone.
    lines = [".option rshunt=1e10", f"Vdd vdd 0 {vdd:.5f}", "Vss vss 0 0"]

    # CONTROL PINS
    select = {0.35: (1, 0), 0.5: (0, 0), 0.65: (0, 1)}[level]
    pins = {"up": 0, "dn": 0, "x2": x2, "preset_en": 1,
            "preset_sel0": select[0], "preset_sel1": select[1]}
    pins.update({f"code{k}": bit for k, bit in enumerate(bits(code, 6))})
    for pin, value in pins.items():
        lines.append(f"V{pin} {pin}_src 0 {value * vdd:.5f}")
        lines.append(f"R{pin} {pin}_src {pin} 1k")
        lines.append(f"Cw_{pin} {pin} vss {{wire_cap}}")

    # PUMP, BIAS AND FILTER
    codes = " ".join(f"code{k}" for k in range(6))
    ports = " ".join(f"{node} brk_{name}" for name, (_, node) in BREAKS.items())
    lines.append(f"Xcp up dn x2 {codes} pb0 pb1 pb2 pb3 out vdd vss {ports} charge_pump_loops")
    lines.append("Xbias pb0 pb1 pb2 pb3 vdd vss bias_gen")
    lines.append("Xfilter out preset_en preset_sel0 preset_sel1 vdd vss loop_filter")
    for net in ("pb0", "pb1", "pb2", "pb3", "out"):
        lines.append(f"Cw_{net} {net} vss {{wire_cap}}")

    # LOOP BREAKS
    # Series source from the node to the gate, shunt source into the node
    for name, (_, node) in BREAKS.items():
        lines.append(f"Vbrk_{name} brk_{name} {node} DC 0 AC 0")
        lines.append(f"Ibrk_{name} 0 {node} DC 0 AC 0")
    return "\n".join(lines)


def control(name):
    # Each ac run leaves its own plot (ac1 to ac6 in order), and the ratios are formed in the last.
    start, stop, points = SWEEP
    lines = ["set wr_singlescale", "set wr_vecnames", "op",
             "let hold_up_mv = 1000 * (v(rd_up) - v(out))",
             "let hold_dn_mv = 1000 * (v(rd_dn) - v(out))",
             "let dump_mv = 1000 * (v(dump) - v(out))",
             "print hold_up_mv hold_dn_mv dump_mv"]
    sweep = f"ac dec {points} {start:.3e} {stop:.3e}"
    for loop in BREAKS:
        lines += [f"alter @vbrk_{loop}[acmag] = 1", sweep, f"alter @vbrk_{loop}[acmag] = 0",
                  f"alter @ibrk_{loop}[acmag] = 1", sweep, f"alter @ibrk_{loop}[acmag] = 0"]
    vectors = []
    for index, (loop, (_, node)) in enumerate(BREAKS.items()):
        voltage = f"ac{2 * index + 1}"
        current = f"{voltage[:2]}{2 * index + 2}.vbrk_{loop}#branch"
        lines += [f"let tv_{loop} = -{voltage}.{node} / {voltage}.brk_{loop}",
                  f"let ti_{loop} = (1 + {current}) / (-{current})"]
        for ratio in ("tv", "ti"):
            lines += [f"let {ratio}_{loop}_re = real({ratio}_{loop})",
                      f"let {ratio}_{loop}_im = imag({ratio}_{loop})"]
            vectors += [f"{ratio}_{loop}_re", f"{ratio}_{loop}_im"]
    lines.append(f"wrdata {name}.txt " + " ".join(vectors))
    return "\n".join(lines)


def read_ratios(path):
    """{loop: (frequency, voltage ratio, current ratio)} from one run's wrdata file."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ngspice.SimulationError(f"loop gain output missing: {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    expected = [f"{ratio}_{loop}_{part}" for loop in LOOPS for ratio in ("tv", "ti") for part in ("re", "im")]
    if header[1:] != expected:
        raise ngspice.SimulationError(f"unexpected columns in {path}: {header}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ngspice.SimulationError(f"garbled loop gain data in {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(expected) + 1 or data.shape[0] < 2:
        raise ngspice.SimulationError(f"garbled loop gain data in {path}: shape {data.shape}")
    result = {}
    for index, loop in enumerate(LOOPS):
        column = 1 + 4 * index
        tv = data[:, column] + 1j * data[:, column + 1]
        ti = data[:, column + 2] + 1j * data[:, column + 3]
        result[loop] = (data[:, 0], tv, ti)
    return result


# CASES

def run_case(args):
    condition, code, x2, level, root = args
    corner_name, overrides = CONDITIONS[condition]
    name = f"loops_c{code}_x{x2}_v{int(level * 100)}"
    argv = ["--corner", corner_name, "--workdir", str(root / condition / name)]
    for key, value in overrides.items():
        argv += [f"--{key}", str(value)]
    ctx = ngspice.from_environment(CELLS, __file__, argv)
    netlist = ctx.workdir / "cells_loops.spice"
    netlist.write_text(broken_cell(ctx.netlist.read_text()))
    ctx.netlist = netlist
    (ctx.workdir / f"{name}.txt").unlink(missing_ok=True)
    output = ngspice.run(ctx, name, body(ctx.vdd, code, x2, level), control(name))
    offsets = ngspice.measures(output, ["hold_up_mv", "hold_dn_mv", "dump_mv"])
    rows = []
    for loop, (frequency, tv, ti) in read_ratios(ctx.workdir / f"{name}.txt").items():
        crossover, margin, dc = margins(frequency, loop_gain(tv, ti))
        offset = offsets[{"up": "hold_up_mv", "dn": "hold_dn_mv", "dump": "dump_mv"}[loop]]
        rows.append((condition, code, x2, level, loop, crossover, margin, dc, offset))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--conditions", nargs="+", default=list(CONDITIONS), choices=list(CONDITIONS))
    parser.add_argument("--codes", nargs="+", type=int, default=list(CODES))
    parser.add_argument("--levels", nargs="+", type=float, default=list(LEVELS))
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--workdir", default=str(ngspice.ROOT / "build" / "dev" / "pump_dev"))
    args = parser.parse_args(argv)
    root = pathlib.Path(args.workdir).resolve()

    cases = [(condition, code, x2, level, root) for condition in args.conditions
             for code in args.codes for x2 in (0, 1) for level in args.levels]
    print(f"{'condition':<20} {'code':>4} {'x2':>2} {'out':>5} {'loop':<5} {'f_c MHz':>9} {'PM deg':>7} {'DC dB':>6} {'mV':>6}")
    worst = {}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for rows in pool.map(run_case, cases):
            for condition, code, x2, level, loop, crossover, margin, dc, offset in rows:
                print(f"{condition:<20} {code:>4} {x2:>2} {level:>5.2f} {loop:<5} {crossover / 1e6:9.1f} "
                      f"{margin:7.1f} {dc:6.1f} {offset:6.2f}", flush=True)
                if loop not in worst or margin < worst[loop]:
                    worst[loop] = margin
    for loop, margin in worst.items():
        print(f"pm_{loop}_min_deg = {margin:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"pump_dev failed: {error}", file=sys.stderr)
        sys.exit(1)
