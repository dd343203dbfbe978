from benches import measure, ngspice

REF_PERIOD = 2.5e-9
STEP = 2e-12

# Newton tolerances of the clock decks that ask for them. The default current
# tolerance of 1 pA holds the devices near either rail to a third iteration at
# many time points, and 10 uV on a node is far below what moves an edge (about
# 50 mV/ps). A node tolerance of 100 uV stalled the release bench's held-reset
# deck at tt on a clock driver edge.
TOLERANCES = ".options vntol=1e-5 abstol=1e-9\n"

# BSIM-CMG can stall the time step on a fast driver edge at 3 ps, in some decks
# and not in others, so a stalled deck runs once more at the fine step.
FALLBACK_STEP = 2e-12


# WAVEFORMS

def load_table(path, names):
    """Columns of a wrdata file by node name, time under 't'."""
    try:
        data = measure.load_wrdata(path)
    except ValueError as error:
        raise ngspice.SimulationError(str(error))
    table = {"t": data["time"]}
    for name in names:
        column = data.get(f"v({name})")
        if column is None:
            raise ngspice.SimulationError(f"{path} has no column v({name})")
        table[name] = column
    if len(table["t"]) < 10:
        raise ngspice.SimulationError(f"{path} holds too few points")
    return table


def crossings(time, wave, level, rising=True):
    return measure.crossings(time, wave, level, "rise" if rising else "fall")


def window(times, start, stop):
    return times[(times >= start) & (times <= stop)]


# DECK PARTS
# A suffix names one copy of the path, so that several copies can share a deck.

def ref_chain(vdd, delay=0.0, suffix="", divider="quad_divider", buffer="ref_buffer"):
    """Reference source behind 100 Ohm, ref_buffer with 2 fF on clk_ref, and the reference quad_divider."""
    high = REF_PERIOD / 2 - 40e-12
    s = suffix
    return f"""
Vref{s} ref_src{s} 0 PULSE(0 {vdd} {delay} 40p 40p {high} {REF_PERIOD})
Rref{s} ref_src{s} ref_in{s} 100
Xrefbuf{s} ref_in{s} rclk{s} rclkb{s} clk_ref{s} vdd 0 {buffer}
Cclk_ref{s} clk_ref{s} 0 2f
Xqref{s} rclk{s} rclkb{s} 0 r0{s} r90{s} r180{s} r270{s} vdd 0 {divider}
"""


def pfd_loads(suffix="", cells=("pfd",) * 4):
    s = suffix
    lines = [f"Ven{s} en_src{s} 0 {{vdd}}", f"Ren{s} en_src{s} en{s} 1k"]
    for k, phase in enumerate(("0", "90", "180", "270")):
        lines.append(f"Xpfd{k}{s} r{phase}{s} v{phase}{s} en{s} up{k}{s} dn{k}{s} vdd 0 {cells[k]}")
        lines.append(f"Cup{k}{s} up{k}{s} 0 1f")
        lines.append(f"Cdn{k}{s} dn{k}{s} 0 1f")
    return "\n".join(lines) + "\n"


def ck_driver(name, freq, vdd, delay=0.0):
    """Clock source with 20 ps edges through two inverters, like the ring's buffered tap."""
    period = 1.0 / freq
    high = period / 2 - 20e-12
    return f"""
V{name} {name}_src 0 PULSE(0 {vdd} {delay} 20p 20p {high} {period})
R{name} {name}_src {name}_in 200
Nm{name}p1 {name}_mid {name}_in vdd vdd pmos_lvt l=20n nfin=2
Nm{name}n1 {name}_mid {name}_in 0 0 nmos_lvt l=20n nfin=2
Nm{name}p2 {name} {name}_mid vdd vdd pmos_lvt l=20n nfin=4
Nm{name}n2 {name} {name}_mid 0 0 nmos_lvt l=20n nfin=4
C{name}w {name}_mid 0 {{wire_cap}}
"""


def dc_pin(name, value, vdd):
    level = vdd if value else 0
    return f"V{name} {name}_src 0 {level}\nR{name} {name}_src {name} 1k\n"


def header_lines():
    # The supply ramps from zero because the latches leave the operating point
    # with several solutions, where Newton fails at some corners.
    return "Vdd vdd 0 PWL(0 0 200p {vdd})\n"


def tran_control(stop, names, data_file, max_step=None):
    vectors = " ".join(f"v({name})" for name in names)
    limit = "" if max_step is None else f" 0 {max_step}"
    return f"set wr_singlescale\nset wr_vecnames\nsave {vectors}\ntran {STEP} {stop}{limit}\nwrdata {data_file} {vectors}\n"


def run_stepped(ctx, name, body, control, step):
    """ngspice.run with control(step), and once more with control(FALLBACK_STEP) when the time step stalls."""
    try:
        return ngspice.run(ctx, name, body, control(step))
    except ngspice.SimulationError as error:
        if step <= FALLBACK_STEP or "timestep too small" not in str(error).lower():
            raise
        log = ctx.workdir / f"{name}.log"
        if log.exists():
            log.replace(ctx.workdir / f"{name}_stalled.log")
        print(f"# {name}: the time step stalled at {step * 1e12:.3g} ps, run again at {FALLBACK_STEP * 1e12:.3g} ps")
        return ngspice.run(ctx, name, body, control(FALLBACK_STEP))
