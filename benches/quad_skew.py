import math
import re
import sys

import numpy as np

from benches import clock_dev
from benches import ngspice

CELLS = ["ref_buffer", "quad_divider", "feedback_divider", "pfd"]

SEEDS = range(1, 31)
SIGMA_VTH = 0.015          # V, single fin
FB_CLOCK = 3.2e9           # N = 8
# The feedback side runs from its power-up state, and its first 200 MHz period
# can be short at ss_hot, so the window opens after it.
START = 3.0e-9
STOP = 10.0e-9             # a full 200 MHz period of first edges, and the edge after


# MISMATCHED COPIES

def subckt_text(netlist, name):
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*$", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ngspice.SimulationError(f"no .subckt {name} in the cell netlist")
    return match.group(0)


def mismatched(text, new_name, rng):
    """Copy of a subckt with a random delvtrand on every device, sigma over sqrt(nfin)."""
    lines = text.splitlines()
    lines[0] = re.sub(r"^\.subckt\s+\S+", f".subckt {new_name}", lines[0], flags=re.IGNORECASE)
    devices = 0
    for index, line in enumerate(lines):
        if not re.match(r"^N", line):
            continue
        code, _, comment = line.partition(";")
        fins = re.search(r"\bnfin=(\d+)", code)
        if not fins:
            raise ngspice.SimulationError(f"device without nfin: {line}")
        shift = SIGMA_VTH / math.sqrt(int(fins.group(1))) * rng.standard_normal()
        lines[index] = f"{code.rstrip()} delvtrand={shift:.6e}"
        devices += 1
    if devices == 0:
        raise ngspice.SimulationError(f"{new_name}: no devices to vary")
    return "\n".join(lines) + "\n", devices


# DELVTRAND CHECK

def check_delvtrand(ctx):
    """Fails unless a 50 mV delvtrand moves the current of both device types by over 20% at VDD/2."""
    body = f"""
Vdd vdd 0 {{vdd}}
Vg gn 0 {{vdd / 2}}
Vgp gp 0 {{vdd / 2}}
Vnn0 dn0 0 {{vdd}}
Vnn1 dn1 0 {{vdd}}
Nn0 dn0 gn 0 0 nmos_lvt l=20n nfin=1
Nn1 dn1 gn 0 0 nmos_lvt l=20n nfin=1 delvtrand=0.05
Vpp0 dp0 0 0
Vpp1 dp1 0 0
Np0 dp0 gp vdd vdd pmos_lvt l=20n nfin=1
Np1 dp1 gp vdd vdd pmos_lvt l=20n nfin=1 delvtrand=0.05
"""
    control = """op
print i(vnn0) i(vnn1) i(vpp0) i(vpp1)
"""
    output = ngspice.run(ctx, "delvtrand_check", body, control)
    values = {}
    for name in ("nn0", "nn1", "pp0", "pp1"):
        found = re.search(rf"i\(v{name}\)\s*=\s*([-+0-9.eE]+)", output)
        if not found:
            raise ngspice.SimulationError(f"delvtrand check: no current through v{name}")
        values[name] = abs(float(found.group(1)))
    for kind in ("n", "p"):
        plain, shifted = values[f"{kind}{kind}0"], values[f"{kind}{kind}1"]
        if not abs(shifted - plain) > 0.2 * plain:
            raise ngspice.SimulationError(f"delvtrand does not move the {kind}mos current ({plain} -> {shifted})")


# ONE SEED

def run_seed(ctx, seed, netlist):
    vdd = ctx.vdd
    rng = np.random.default_rng(seed)
    original = subckt_text(netlist, "quad_divider")
    ref_copy, _ = mismatched(original, "quad_divider_ref", rng)
    fb_copy, _ = mismatched(original, "quad_divider_fb", rng)

    body = ref_copy + fb_copy + clock_dev.header_lines()
    body += clock_dev.ref_chain(vdd).replace("quad_divider", "quad_divider_ref")
    body += clock_dev.pfd_loads() + clock_dev.ck_driver("ck", FB_CLOCK, vdd)
    body += clock_dev.dc_pin("n_sel0", 0, vdd) + clock_dev.dc_pin("n_sel1", 0, vdd)
    body += clock_dev.dc_pin("fb_reset", 0, vdd)
    body += """
Xfbdiv ck n_sel0 n_sel1 fb_reset r0 fb fbb qrst vdd 0 feedback_divider
Cclk_fb fb 0 1f
Xqfb fb fbb qrst v0 v90 v180 v270 vdd 0 quad_divider_fb
"""
    names = ["r0", "r90", "r180", "r270", "v0", "v90", "v180", "v270"]
    name = f"seed{seed}"
    ngspice.run(ctx, name, body, clock_dev.tran_control(STOP, names, f"{name}.txt"))
    table = clock_dev.load_table(ctx.workdir / f"{name}.txt", names)

    level = vdd / 2
    ref = spacings_once(table["t"], [table[p] for p in names[:4]], level)
    fb = spacings_once(table["t"], [table[p] for p in names[4:]], level)
    return ref, fb


def spacings_once(time, phases, level):
    """Each spacing 0-90, 90-180, 180-270, 270-0 once, less the nominal 1.25 ns."""
    nominal = clock_dev.REF_PERIOD / 2
    edges = [clock_dev.crossings(time, wave, level, True) for wave in phases]
    result = []
    for k in range(4):
        here = clock_dev.window(edges[k], START, STOP - 1.5 * nominal)
        if len(here) == 0:
            raise ngspice.SimulationError(f"phase {90 * k} has no rising edge in the window")
        later = edges[(k + 1) % 4][edges[(k + 1) % 4] > here[0]]
        if len(later) == 0 or later[0] > here[0] + 1.5 * nominal:
            raise ngspice.SimulationError(f"phase {90 * (k + 1) % 360} does not follow phase {90 * k}")
        result.append(float(later[0] - here[0] - nominal))
    return result


def skew_3sigma(samples):
    """Largest of the four spacings' abs(mean) + 3 sigma over seeds."""
    samples = np.asarray(samples)
    return float(np.max(np.abs(samples.mean(axis=0)) + 3 * samples.std(axis=0, ddof=1)))


def main(argv=None):
    ctx = ngspice.from_environment(CELLS, __file__, argv)
    check_delvtrand(ctx)
    netlist = ctx.netlist.read_text()

    ref_samples, fb_samples = [], []
    for seed in SEEDS:
        ref, fb = run_seed(ctx, seed, netlist)
        ref_samples.append(ref)
        fb_samples.append(fb)

    # identical seeds would mean the offsets never reached the devices
    if np.std(np.asarray(ref_samples)[:, 0]) == 0.0:
        raise ngspice.SimulationError("every seed gave the same spacing")

    ref_figure = 1e12 * skew_3sigma(ref_samples)
    fb_figure = 1e12 * skew_3sigma(fb_samples)
    print(f"skew_3sigma_ref_ps = {ref_figure:.6g}")
    print(f"skew_3sigma_fb_ps = {fb_figure:.6g}")
    print(f"skew_3sigma_ps = {max(ref_figure, fb_figure):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ngspice.SimulationError as error:
        print(f"quad_skew failed: {error}", file=sys.stderr)
        sys.exit(1)
