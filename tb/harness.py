"""Closes hueds_ctrl's loop around the loop model's plant, one clk_ref edge at a time."""

import heapq

from cocotb.triggers import ReadOnly, Timer

from model import figures
from model import plant as plant_model

FS = 1e-15
OVERLAP_PULSE_S = 200e-12   # pump_logic's overlap pulse, held long enough for the toggle flop
RESET_CYCLES = 5
SYNC_CYCLES = 3             # rst_ni's release reaches the registers through a two-flop synchroniser

OUTPUTS = ("band_o", "pump_code_o", "pump_x2_o", "pump2_en_o", "pfd_en_o", "n_sel_o", "fb_reset_o",
           "preset_en_o", "preset_sel_o", "locked_o", "cal_fail_o")

# REGISTERS
CTRL, BAND, PUMP, STATUS, TRIM, GAIN = range(6)
N_SEL = {8: 0b00, 10: 0b01, 12: 0b10}
MODE = {"off": 0b00, "conv": 0b01, "ds": 0b10, "reserved": 0b11}
ENABLES = {"off": 0b0000, "conv": 0b0101, "ds": 0b1111, "reserved": 0b0000}


class BenchError(AssertionError):
    pass


def ctrl_value(ratio, mode, start=True, band_override=False, pump_override=False):
    return (N_SEL[ratio] | MODE[mode] << 2 | int(start) << 4 | int(band_override) << 5
            | int(pump_override) << 6)


def known(handle, name):
    value = handle.value
    if not value.is_resolvable:
        raise BenchError(f"{name} is {value} at {handle._path}")
    return int(value)


class Bench:
    """The logic in Icarus, the plant in Python: every half reference period the logic's outputs
    are read after the clk_ref edge, the plant runs to the next edge with them, and the clk_fb
    edges and overlap pulses that it made are driven back at their own times."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.half_fs = round(0.5 * plant.reference_period_s / FS)
        self.edge = 0                  # clk_ref edges driven; even ones rise
        self.actions = []              # (time in fs, order, signal, value)
        self.order = 0
        self.writes = []               # register writes waiting for a falling edge
        self.read_address = None
        self.read_value = None
        self.pins = None
        self.outputs = {}
        self.reset_release_s = None
        self.overlap_seen = 0
        self.core_fault = None         # callable (bench, pins) -> the pins the plant sees, for a case's fault

    # TIME

    def edge_time_fs(self, edge):
        return round(plant_model.loop.REFERENCE_START_S / FS) + edge * self.half_fs

    @property
    def now_s(self):
        return self.edge_time_fs(self.edge) * FS

    @property
    def cycles(self):
        return self.edge // 2

    async def start(self, reset_cycles=RESET_CYCLES):
        dut = self.dut
        for name, value in (("clk_ref_i", 0), ("clk_fb_i", 0), ("overlap_i", 0), ("rst_ni", 0),
                            ("reg_addr_i", 0), ("reg_wdata_i", 0), ("reg_we_i", 0)):
            getattr(dut, name).value = value
        await Timer(self.edge_time_fs(0), unit="fs")
        await self.run(reset_cycles)

        # released between two edges, as a reset from the chip would come
        release_fs = self.edge_time_fs(self.edge) + self.half_fs // 2
        self.push(release_fs, "rst_ni", 1)
        self.reset_release_s = release_fs * FS
        await self.half_cycle()
        await self.run(SYNC_CYCLES)

    # ONE EDGE

    async def half_cycle(self):
        dut = self.dut
        rising = self.edge % 2 == 0
        dut.clk_ref_i.value = int(rising)
        if not rising:
            self.drive_register_bus()
        await ReadOnly()
        in_reset = not known(dut.rst_ni, "rst_ni")
        if not in_reset:
            self.read_outputs()
        if not rising and self.read_address is not None:
            self.read_value = known(dut.reg_rdata_o, "reg_rdata_o")

        start_fs = self.edge_time_fs(self.edge)
        stop_fs = self.edge_time_fs(self.edge + 1)
        pins = self.pins_in_reset() if in_reset else self.pins
        if self.core_fault is not None:
            pins = self.core_fault(self, pins)
        self.schedule(self.plant.advance(stop_fs * FS, pins))
        self.edge += 1

        now = start_fs
        while self.actions and self.actions[0][0] < stop_fs:
            when, _, name, value = heapq.heappop(self.actions)
            when = max(when, now + 1)
            await Timer(when - now, unit="fs")
            now = when
            getattr(dut, name).value = value
        if stop_fs > now:
            await Timer(stop_fs - now, unit="fs")

    def schedule(self, step):
        for time_s, level in zip(step.fb_edges_s, step.fb_levels):
            self.push(round(time_s / FS), "clk_fb_i", int(level))
        for time_s in step.overlap_s:
            self.overlap_seen += 1
            self.push(round(time_s / FS), "overlap_i", 1)
            self.push(round((time_s + OVERLAP_PULSE_S) / FS), "overlap_i", 0)

    def push(self, when_fs, name, value):
        self.order += 1
        heapq.heappush(self.actions, (when_fs, self.order, name, value))

    def pins_in_reset(self):
        # the core's pins while the logic is held in reset: the divider held, vctrl preset to mid
        return plant_model.Pins(band=0, pump_code=8, pump_x2=0, pump2_en=0, pfd_en=(0, 0, 0, 0), n_sel=1,
                                fb_reset=1, preset_en=1, preset_sel=0)

    def read_outputs(self):
        dut = self.dut
        self.outputs = {name: known(getattr(dut, name), name) for name in OUTPUTS}
        out = self.outputs
        if out["n_sel_o"] == 3 or out["preset_sel_o"] == 3:
            raise BenchError(f"reserved n_sel {out['n_sel_o']} or preset_sel {out['preset_sel_o']} driven")
        enables = out["pfd_en_o"]
        self.pins = plant_model.Pins(
            band=out["band_o"], pump_code=out["pump_code_o"], pump_x2=out["pump_x2_o"],
            pump2_en=out["pump2_en_o"], pfd_en=tuple((enables >> k) & 1 for k in range(4)),
            n_sel=out["n_sel_o"], fb_reset=out["fb_reset_o"], preset_en=out["preset_en_o"],
            preset_sel=out["preset_sel_o"])

    # REGISTER BUS

    def drive_register_bus(self):
        dut = self.dut
        if self.writes:
            address, value = self.writes.pop(0)
            dut.reg_we_i.value = 1
            dut.reg_addr_i.value = address
            dut.reg_wdata_i.value = value
        else:
            dut.reg_we_i.value = 0
            dut.reg_wdata_i.value = 0
            dut.reg_addr_i.value = self.read_address if self.read_address is not None else 0

    async def to_falling(self):
        while self.edge % 2 == 0:
            await self.half_cycle()

    async def write(self, address, value):
        """One register write, taken on the next rising clk_ref edge after a falling one."""
        await self.to_falling()
        self.writes.append((address, value))
        await self.half_cycle()      # falling: bus driven
        await self.half_cycle()      # rising: taken
        await self.half_cycle()      # falling: bus idle

    async def read(self, address):
        await self.to_falling()
        self.read_address = address
        await self.half_cycle()
        value = self.read_value
        self.read_address = None
        self.read_value = None
        return value

    # RUNNING

    async def run(self, cycles):
        for _ in range(2 * cycles):
            await self.half_cycle()

    async def run_until(self, condition, limit_cycles):
        """Cycles until condition(self) holds, checked after every clk_ref edge; None past the limit."""
        first = self.cycles
        while self.cycles - first < limit_cycles:
            await self.half_cycle()
            if condition(self):
                return self.cycles - first
        return None

    async def watch(self, cycles, condition):
        """Runs a number of cycles and returns the first cycle at which condition(self) fails, or None."""
        first = self.cycles
        while self.cycles - first < cycles:
            await self.half_cycle()
            if not condition(self):
                return self.cycles - first
        return None

    # FIGURES

    def lock_time_s(self):
        """Time from the reset release to lock within 30 ppm after the last release, or None."""
        releases = self.plant.release_times_s()
        if not len(releases):
            return None
        stop = self.now_s
        locked_at = figures.lock_time_s(self.plant.ref_rising_s(), self.plant.fb_rising_s(), releases[-1], stop)
        if locked_at is None:
            return None
        return locked_at - self.reset_release_s

    def phase_error_s(self, window_s=40e-9):
        """Mean of t(Vk) - t(Rk) over the four detectors and the last window; a false stable state
        shows here, where clk_fb against clk_ref would not."""
        stop = self.now_s - 0.5 * self.plant.reference_period_s
        return figures.static_phase_error(self.plant.r_edges_s(), self.plant.v_edges_s(), stop - window_s, stop)

    def plant_locked(self, window_s=40e-9):
        # ends half a period before an edge: lock_check counts clk_fb edges over [start, stop), and a
        # window on the edges gains or loses one at the least phase move
        stop = self.now_s - 0.5 * self.plant.reference_period_s
        locked, _, _ = figures.lock_check(self.plant.ref_rising_s(), self.plant.fb_rising_s(), stop - window_s, stop)
        return locked
