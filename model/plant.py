import dataclasses
import math

import numpy as np

from model import loop
from model import parameters

# The release bench at tt in the sign-off run of 9026647 (schematic) put V0 0.230 ns after R0 for
# every release time it swept.
RELEASE_OFFSET_S = 0.23e-9

# preset_dev at tt (bias_gen and loop_filter, schematic) brought vctrl from 0.35 VDD to within 1 mV
# of 0.65 VDD in 24.05 ns, which is 24.05 ns / ln(210 mV / 1 mV). The level divider's Thevenin
# resistance and its switch, about 200 Ohm, on Cz + Cp (21.6 pF) give the same 4.5 ns.
PRESET_TIME_CONSTANT_S = 4.5e-9

PRESET_SHARES = (0.5, 0.35, 0.65, 0.5)     # of the supply, by preset_sel
DIVIDE_RATIOS = (8, 10, 12)                # by n_sel
BINARY_PINS = ("pump_x2", "pump2_en", "fb_reset", "preset_en")


@dataclasses.dataclass(frozen=True)
class Pins:
    band: int
    pump_code: int
    pump_x2: int
    pump2_en: int
    pfd_en: tuple               # (en0, en90, en180, en270)
    n_sel: int                  # 0, 1, 2 for N = 8, 10, 12
    fb_reset: int               # 1 holds the feedback divider
    preset_en: int
    preset_sel: int             # 0 and 3: 0.5 VDD, 1: 0.35 VDD, 2: 0.65 VDD


@dataclasses.dataclass
class Step:
    # A hold asserted while clk_fb is high drops it at the call's start, so that edge falls on the
    # start time and every other one after it.
    fb_edges_s: np.ndarray      # clk_fb edges in (start, stop], increasing
    fb_levels: np.ndarray       # 1 after a rising edge, 0 after a falling edge
    overlap_s: np.ndarray       # times at which overlap rises


def check_pins(params, pins):
    def integer(name, value, low, high):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
            raise ValueError(f"pin {name} = {value!r} is not an integer in {low}..{high}")

    integer("band", pins.band, 0, len(params.band_frequencies_hz) - 1)
    loop.require_band(params, pins.band)
    integer("pump_code", pins.pump_code, 0, parameters.CODES - 1)
    integer("n_sel", pins.n_sel, 0, len(DIVIDE_RATIOS) - 1)
    integer("preset_sel", pins.preset_sel, 0, 3)
    for name in BINARY_PINS:
        integer(name, getattr(pins, name), 0, 1)
    if not isinstance(pins.pfd_en, (tuple, list)) or len(pins.pfd_en) != 4:
        raise ValueError(f"pin pfd_en = {pins.pfd_en!r} is not four enables")
    for phase, enable in enumerate(pins.pfd_en):
        integer(f"pfd_en[{phase}]", enable, 0, 1)


class Plant:
    """The loop's analog core between the logic's pins, advanced a piece at a time."""

    def __init__(self, params, release_offset_s=RELEASE_OFFSET_S, preset_time_constant_s=PRESET_TIME_CONSTANT_S,
                 vctrl_v=None):
        if not release_offset_s >= 0 or not preset_time_constant_s > 0:
            raise ValueError("the release offset must not be negative and the preset time constant must be positive")
        self.params = params
        self.release_offset_s = release_offset_s
        self.preset_time_constant_s = preset_time_constant_s
        self.reference_period_s = 1.0 / params.reference_frequency_hz
        self.frequency_scale = 1.0
        self.pumps_off = False
        self.release_offsets_s = []

        # a delay common to both dividers keeps every phase at or after its input edge, as in loop.simulate
        r_offsets = loop.quadrature_offsets_s(params.reference_quad_spacings_s)
        v_offsets = loop.quadrature_offsets_s(params.feedback_quad_spacings_s)
        common = max(0.0, -min(r_offsets.min(), v_offsets.min()))
        self.r_delays_s = r_offsets + common
        self.v_delays_s = v_offsets + common
        self.curves = [loop.band_curve(params, band) for band in range(len(params.band_frequencies_hz))]
        self.top_hz = loop.top_frequency_hz(params)

        start_v = 0.5 * params.supply_v if vctrl_v is None else float(vctrl_v)
        self.state = loop.initial_state(start_v, start_v, 0.0, 0, 1.0, held=True)
        self.pins = None
        self.divide_ratio = None
        self.fb_level = 0
        self.next_reference = 0         # reference edge index of the next R edge not yet taken
        self.releases = []
        self.release_r0_s = None
        self.fb_rising = []
        self.r_edges = [[] for _ in range(4)]
        self.v_edges = [[] for _ in range(4)]

    # STATE

    @property
    def time_s(self):
        return float(self.state[0][loop.STATE_TIME])

    @property
    def vctrl_v(self):
        return float(self.state[0][loop.STATE_VCTRL])

    @property
    def vcz_v(self):
        return float(self.state[0][loop.STATE_VCZ])

    def reference_rising_s(self, index):
        return loop.REFERENCE_START_S + index * self.reference_period_s

    def frequency_hz(self):
        if self.pins is None:
            raise ValueError("no band before the first advance")
        return self.frequency_scale * float(loop.band_frequency_hz(self.params, self.pins.band, self.vctrl_v))

    def ref_rising_s(self):
        if self.time_s < loop.REFERENCE_START_S:
            return np.array([])
        count = math.floor((self.time_s - loop.REFERENCE_START_S) / self.reference_period_s) + 1
        return self.reference_rising_s(np.arange(count))

    def fb_rising_s(self):
        return np.concatenate([np.array([])] + self.fb_rising)

    def release_times_s(self):
        return np.array(self.releases)

    def r_edges_s(self):
        return [np.concatenate([np.array([])] + edges) for edges in self.r_edges]

    def v_edges_s(self):
        return [np.concatenate([np.array([])] + edges) for edges in self.v_edges]

    def band_curve(self, band):
        knots, intercepts, slopes = self.curves[band]
        return knots, intercepts * self.frequency_scale, slopes * self.frequency_scale

    # REFERENCE EDGES

    def reference_edges_s(self, first, count):
        """R edges from reference edge index first on: (times, phases), as loop.simulate places them."""
        indices = np.arange(first, first + count)
        phases = indices % 4
        nominal = loop.REFERENCE_START_S + 0.5 * self.reference_period_s * indices
        return nominal + self.r_delays_s[phases], phases.astype(np.int64)

    def next_r0_s(self, after_s):
        times, phases = self.reference_edges_s(self.next_reference, 12)
        later = times[(phases == 0) & (times > after_s)]
        return float(later[0])

    # PINS

    def pump_currents(self, pins):
        """Pump currents (A) and x2 ratio at the pins' code, with pump 1's pulse charge for its x2 state."""
        params = self.params
        code = pins.pump_code
        if self.pumps_off:
            return np.zeros(4), params.pump1_x2_ratio

        # the pulse ratio matters only where a PFD can pulse
        ratios = [1.0, 1.0]
        enabled = self.state[4]
        if any(pins.pfd_en) or np.any(enabled):
            ratios[pins.pump_x2] = loop.pulse_ratio(params, code, 1 if pins.pump_x2 else 2)
        currents = np.array([ratios[0] * params.pump1_up_current_a[code], ratios[0] * params.pump1_dn_current_a[code],
                             params.pump2_up_current_a[code], params.pump2_dn_current_a[code]])
        return currents, params.pump1_x2_ratio * ratios[1] / ratios[0]

    def apply_pins(self, pins):
        """Take the pins at the present time: divider hold and release, and the divide ratio."""
        real, integer = self.state[0], self.state[1]
        pending_time = self.state[6]
        ratio = DIVIDE_RATIOS[pins.n_sel]
        held = integer[loop.COUNT_HELD] == 1
        falling = (self.pins is None or self.pins.fb_reset == 1) and not pins.fb_reset
        offset = self.release_offsets_s[0] if self.release_offsets_s else self.release_offset_s
        if falling and not offset >= 0:
            raise ValueError(f"release offset {offset!r} s is negative")

        # the new ratio moves the next divided clock edge at once
        if self.divide_ratio is not None and ratio != self.divide_ratio and not held:
            real[loop.STATE_TARGET] += (ratio - self.divide_ratio) / 2
        self.divide_ratio = ratio

        if pins.fb_reset:
            # the quad divider is held in reset, so clk_fb and every V phase go low and pending V edges vanish
            integer[loop.COUNT_HELD] = 1
            real[loop.STATE_TARGET] = math.inf
            real[loop.STATE_RELEASE] = math.inf
            pending_time[:] = math.inf
            fall = self.fb_level == 1
            self.fb_level = 0
            return fall
        if falling:
            # the core retimes the release on the next R0 rising edge
            if self.release_offsets_s:
                self.release_offsets_s.pop(0)
            self.release_r0_s = self.next_r0_s(self.time_s)
            real[loop.STATE_RELEASE] = self.release_r0_s + offset
        return False

    # ADVANCE

    def advance(self, stop_s, pins):
        """Run from time_s to stop_s with the pins held, and return the divided clock's edges and overlaps."""
        params = self.params
        check_pins(params, pins)
        start = self.time_s
        if not stop_s > start:
            raise ValueError(f"stop {stop_s!r} s is not after the present time {start!r} s")

        currents, x2_ratio = self.pump_currents(pins)
        fall = self.apply_pins(pins)
        held = self.state[1][loop.COUNT_HELD] == 1
        self.pins = pins

        knots, intercepts, slopes = self.band_curve(pins.band)
        leakage = params.vctrl_leakage_a
        preset_level = PRESET_SHARES[pins.preset_sel] * params.supply_v if pins.preset_en else -1.0
        setting = np.array([[*pins.pfd_en, pins.pump2_en, pins.pump_x2]], dtype=np.int64)

        # R edges up to the stop and two beyond
        count = int((stop_s - start) / (0.5 * self.reference_period_s)) + 3
        r_times, r_phases = self.reference_edges_s(self.next_reference, count)
        top_hz = self.top_hz * max(1.0, self.frequency_scale)
        capacity = int((stop_s - start) * (12 * params.reference_frequency_hz + 8 * top_hz / self.divide_ratio)) + 64
        while True:
            state = tuple(array.copy() for array in self.state)
            result = loop.event_loop(stop_s, r_times, r_phases, self.v_delays_s, self.divide_ratio / 2,
                                     knots, intercepts, slopes, params.filter_r_ohm, params.filter_cz_f,
                                     params.filter_cp_f, currents, x2_ratio, leakage, params.pfd_reset_delay_s,
                                     loop.OVERLAP_MIN_S, np.array([start]), setting, preset_level,
                                     self.preset_time_constant_s, *state, capacity)
            if not result[-1]:
                break
            capacity *= 4
        self.state = state
        _, _, _, edge_time, edge_code, overlap, _ = result
        if held and state[1][loop.COUNT_HELD] == 0:
            self.releases.append(self.release_r0_s)

        # bookkeeping of R and V edges for lock and phase figures
        taken = int(state[1][loop.COUNT_R])
        for k in range(4):
            self.r_edges[k].append(r_times[:taken][r_phases[:taken] == k])
            self.v_edges[k].append(edge_time[edge_code == loop.EDGE_V + k])
        self.next_reference += taken
        state[1][loop.COUNT_R] = 0

        clock = (edge_code == loop.EDGE_FB_RISE) | (edge_code == loop.EDGE_FB_FALL)
        fb_edges = edge_time[clock]
        fb_levels = (edge_code[clock] == loop.EDGE_FB_RISE).astype(np.int64)
        if fall:
            fb_edges = np.concatenate([[start], fb_edges])
            fb_levels = np.concatenate([[0], fb_levels])
        if fb_levels.size:
            self.fb_level = int(fb_levels[-1])
        self.fb_rising.append(fb_edges[fb_levels == 1])
        return Step(fb_edges_s=fb_edges, fb_levels=fb_levels, overlap_s=overlap)
