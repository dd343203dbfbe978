"""Runs ngspice decks for the benches, inside signoff or on their own."""

import argparse
import os
import pathlib
import re
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIMITS = ROOT / "signoff" / "hueds.limits.toml"
DONE = "HUEDS_RUN_COMPLETE"

# ngspice prints these on a failed or cut-short run, often with exit code 0
FATAL = re.compile(
    r"(^[ \t]*error|fatal|timestep too small|aborted|singular matrix|"
    r"simulation\(s\) aborted|no such vector|cannot open|unknown subckt|"
    r"could not find|unable to find definition)",
    re.IGNORECASE | re.MULTILINE,
)
STALL = re.compile(r"^.*timestep too small.*$", re.IGNORECASE | re.MULTILINE)
RESOLVED = re.compile(r"^Note: (Dynamic gmin|True gmin|Source) stepping completed", re.MULTILINE)
MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|failed)", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


class Context:
    """Corner, header, cell netlist and run folder of one bench run."""

    def __init__(self, corner, header, netlist, workdir):
        self.corner = corner
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.workdir = pathlib.Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)

    @property
    def vdd(self):
        return float(self.corner["vdd"])

    @property
    def name(self):
        return self.corner["name"]

    def param(self, key):
        return float(self.corner["params"][key])


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {c["name"]: c for c in table["corner"]}


def header_text(corner):
    model = PDK_ROOT / "asap7" / "models" / "ngspice" / f"7nm_{corner['process'].upper()}.pm"
    lines = [f"* {corner['name']}", f".include {model}", ".option seed=1",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def from_environment(cells, description=None, argv=None):
    """Context from signoff's variables, or from --corner outside signoff."""
    if os.environ.get("SIGNOFF_HEADER"):
        env = os.environ
        corner = {
            "name": env["SIGNOFF_CORNER"],
            "process": env["SIGNOFF_PROCESS"],
            "vdd": float(env["SIGNOFF_VDD"]),
            "temp": float(env["SIGNOFF_TEMP"]),
            "params": {
                "res_scale": float(env["SIGNOFF_RES_SCALE"]),
                "cap_scale": float(env["SIGNOFF_CAP_SCALE"]),
                "wire_cap": float(env["SIGNOFF_WIRE_CAP"]),
            },
        }
        return Context(corner, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"])

    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default="tt", help="corner name from the limits file")
    parser.add_argument("--process", help="override the corner's process (tt, ss, ff)")
    parser.add_argument("--vdd", type=float, help="override the corner's supply")
    parser.add_argument("--temp", type=float, help="override the corner's temperature")
    parser.add_argument("--workdir", help="run folder (default build/dev/BENCH/CORNER)")
    args = parser.parse_args(argv)
    table = corners()
    if args.corner not in table:
        parser.error(f"unknown corner {args.corner!r}; the limits file has {sorted(table)}")
    corner = dict(table[args.corner])
    corner["params"] = dict(corner["params"])
    for key in ("process", "vdd", "temp"):
        if getattr(args, key) is not None:
            corner[key] = getattr(args, key)
    bench = pathlib.Path(os.path.basename(description or "bench")).stem
    # ngspice runs inside the run folder, so the .include paths of every deck must be absolute
    workdir = pathlib.Path(args.workdir or ROOT / "build" / "dev" / bench / corner["name"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(header_text(corner))
    netlist = workdir / "cells.spice"
    parts = []
    for cell in cells:
        path = ROOT / "spice" / f"{cell}.sp"
        if not path.exists():
            raise SimulationError(f"no netlist for cell {cell}: {path}")
        parts.append(path.read_text())
    netlist.write_text("\n".join(parts))
    return Context(corner, header, netlist, workdir)


def write_spiceinit(folder):
    osdi = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.exists():
        raise SimulationError(f"BSIM-CMG OSDI model missing: {osdi}")
    text = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    text += f"osdi {osdi}\n"

    # Runs of one bench may start side by side in the same folder, so an unchanged file is left as
    # it is: a rewrite could meet a starting ngspice with the file empty.
    path = pathlib.Path(folder) / ".spiceinit"
    if not path.exists() or path.read_text() != text:
        path.write_text(text)


def run(context, name, body, control):
    """Write DECK = header + cells + body, run it in batch, return the log text.

    body holds the circuit and stimulus; control is the .control block's inside,
    which must not end the run early. The run fails on any ngspice error or when
    the completion marker is missing from the log.
    """
    folder = context.workdir
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    text = [f"* {name}", f".include {context.header}", f".include {context.netlist}",
            body.rstrip(), ".control", control.rstrip(), f"echo {DONE}", "quit", ".endc", ".end", ""]
    deck.write_text("\n".join(text))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    output = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise SimulationError(f"ngspice exit {proc.returncode} on {deck}; see {log}")
    line = fatal_line(output)
    if line:
        raise SimulationError(f"ngspice reported '{line}' in {log}")
    if DONE not in output:
        raise SimulationError(f"ngspice stopped before the end of {deck}; see {log}")
    return output


def fatal_line(output):
    """First line of a log that voids the run, or None.

    A singular-matrix warning in the operating point is kept only when no gmin or source stepping
    then completed, since the BSIM-CMG thermal nodes give one on the first Newton attempt at
    some corners and the stepping resolves it.
    """
    # A run that stopped on its time step is named by that line, which the benches' step fallbacks
    # look for, and not by the singular-matrix warnings of the failed steps before it
    stall = STALL.search(output)
    if stall:
        return stall.group(0).strip()
    resolved = None
    for resolved in RESOLVED.finditer(output):
        pass
    for bad in FATAL.finditer(output):
        start = output.rfind("\n", 0, bad.start()) + 1
        line = output[start:].splitlines()[0].strip()
        if resolved and bad.start() < resolved.start() and line.startswith("Warning: singular matrix"):
            continue
        return line
    return None


def measures(output, names=None):
    """name = value lines of a log; a failed or missing name raises."""
    found = {}
    for key, value in MEASURE.findall(output):
        found[key.lower()] = value
    if names is None:
        return {k: float(v) for k, v in found.items() if v != "failed"}
    result = {}
    for key in names:
        value = found.get(key.lower())
        if value is None or value == "failed":
            raise SimulationError(f"measure {key} failed or missing")
        result[key] = float(value)
    return result
