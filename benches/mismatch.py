import math
import re

from benches import ngspice

SIGMA_VTH = 0.015          # V, single fin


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
    lines[-1] = re.sub(r"^\.ends\b.*$", f".ends {new_name}", lines[-1], flags=re.IGNORECASE)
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
