"""Cases of hueds_ctrl closed around the loop model, at the corner whose fitted parameters HUEDS_PARAMS names."""

import dataclasses
import json
import os
import pathlib

import cocotb

from model import parameters
from model import plant as plant_model
from tb import cases
from tb.harness import BAND, CTRL, ENABLES, GAIN, PUMP, STATUS, TRIM, Bench, BenchError, N_SEL, MODE, ctrl_value

RATIOS = (8, 10, 12)
MODES = ("ds", "conv")
LOCK_LIMIT_CYCLES = 2400       # reset to locked_o; the plan's sequence takes about 1100
HOLD_CYCLES = 200              # after locked_o, so that the 30 ppm windows have room after the lock point
SLIP_LIMIT_CYCLES = 400        # a 0.5% error must drop lock within this
RELOCK_LIMIT_CYCLES = 2400
CAL_FAIL_LIMIT_CYCLES = 1400
TRUE_LOCK_S = 100e-12          # mean V against R in true lock; the false states sit 1.25 ns apart
SWITCH_WATCH_CYCLES = 600
PUMP_OVERRIDE_STEP = 3         # codes above the trim; the model holds the pumps' pulse gain 4 codes either side of the measured one
SLIP_ERROR = 1.005             # 0.5%, one slip in 200 cycles
LOSS_ERROR = 1.01


# RECORD

def corner():
    return os.environ.get("HUEDS_CORNER", "unnamed")


def load_params():
    path = os.environ.get("HUEDS_PARAMS")
    if not path:
        raise BenchError("HUEDS_PARAMS names no parameter file")
    return parameters.load(path)


class Case:
    """Writes the case's result and figures to HUEDS_RESULTS as one JSON line, failed or not."""

    def __init__(self, name):
        self.name = name
        self.figures = {}

    async def __aenter__(self):
        return self

    async def __aexit__(self, kind, error, trace):
        row = {"case": self.name, "corner": corner(), "passed": error is None,
               "reason": "" if error is None else f"{kind.__name__}: {error}", "figures": self.figures}
        path = os.environ.get("HUEDS_RESULTS")
        if path:
            with pathlib.Path(path).open("a") as stream:
                stream.write(json.dumps(row) + "\n")
        return False


def expect(condition, message):
    if not condition:
        raise BenchError(message)


# STEPS

def settled(bench):
    return bench.outputs.get("locked_o") == 1 or bench.outputs.get("cal_fail_o") == 1


async def reset_and_configure(bench, ratio, mode):
    """Reset, then CTRL written during the bias settle; the sequence takes it when it leaves BIAS."""
    await bench.start()
    await bench.write(CTRL, ctrl_value(ratio, mode, start=False))


async def until_locked(bench, case, limit=LOCK_LIMIT_CYCLES):
    cycles = await bench.run_until(settled, limit)
    expect(cycles is not None, f"neither locked_o nor cal_fail_o within {limit} cycles")
    expect(bench.outputs["cal_fail_o"] == 0, "cal_fail_o raised where a band reaches the target")
    case.figures["locked_cycle"] = bench.cycles
    return cycles


async def check_true_lock(bench, case, mode):
    await bench.run(HOLD_CYCLES)
    expect(bench.outputs["locked_o"] == 1, "locked_o fell after it rose")
    lock_time = bench.lock_time_s()
    expect(lock_time is not None, "the plant never held 30 ppm after the last release")
    case.figures["lock_time_us"] = lock_time * 1e6
    error = bench.phase_error_s()
    case.figures["phase_error_ps"] = error * 1e12
    expect(abs(error) < TRUE_LOCK_S, f"V sits {error * 1e12:.0f} ps from R, not in true lock")
    check_mode_pins(bench, mode)


def check_mode_pins(bench, mode):
    out = bench.outputs
    expect(out["pfd_en_o"] == ENABLES[mode], f"pfd_en_o {out['pfd_en_o']:04b} in mode {mode}")
    expect(out["pump2_en_o"] == int(mode == "ds"), f"pump2_en_o {out['pump2_en_o']} in mode {mode}")
    expect(out["pump_x2_o"] == int(mode == "conv"), f"pump_x2_o {out['pump_x2_o']} in mode {mode}")


def check_trim(bench, case, params, ratio):
    out = bench.outputs
    bands = cases.acceptable_bands(params, ratio)
    case.figures.update({"band": out["band_o"], "pump_code": out["pump_code_o"], "bands_expected": bands})
    expect(out["n_sel_o"] == N_SEL[ratio], f"n_sel_o {out['n_sel_o']} at N = {ratio}")
    expect(out["band_o"] in bands, f"band {out['band_o']} where the headroom rule takes {bands}")
    code = cases.trimmed_code(params, out["band_o"], ratio)
    case.figures["code_expected"] = code
    expect(abs(out["pump_code_o"] - code) <= cases.CODE_SLACK,
           f"pump code {out['pump_code_o']} where the count rule gives {code}")


async def cold_start(dut, case, params, ratio, mode, plant=None):
    bench = Bench(dut, plant or plant_model.Plant(params))
    await reset_and_configure(bench, ratio, mode)
    await until_locked(bench, case)
    check_trim(bench, case, params, ratio)
    await check_true_lock(bench, case, mode)
    status = await bench.read(STATUS)
    expect(status & 0b1101 == 0b0101, f"STATUS {status:08b}: locked and cal_done set, cal_fail clear")
    return bench


# CASES

@cocotb.test()
@cocotb.parametrize(ratio=RATIOS, mode=MODES)
async def cold_start_every_n(dut, ratio, mode):
    async with Case(f"cold_start_n{ratio}_{mode}") as case:
        params = load_params()
        await cold_start(dut, case, params, ratio, mode)


@cocotb.test()
async def target_in_gap(dut):
    """The target low in the gap between two band centres: the slower band leaves more room (DR1)."""
    async with Case("target_in_gap") as case:
        params, (faster, slower), lead = cases.gap_case(load_params(), 10)
        case.figures.update({"faster": faster, "slower": slower, "lead_counts": lead})
        expect(lead > 2 * cases.COUNT_SLACK, f"the slower band leads by {lead:.1f} counts only, no case to judge")
        bench = await cold_start(dut, case, params, 10, "ds")
        expect(bench.outputs["band_o"] == slower, f"band {bench.outputs['band_o']}, not the slower band {slower}")


class ReleaseIntoFalseState:
    """A core that releases the divider and enables the PFDs together, with V0 2.73 ns late.

    The plant sees the divider held and the PFDs off from the logic's closing release until a
    falling clk_ref edge three half periods before an R0 edge, after the logic's enables have
    come; there both go at once. From that start the model holds the right count with every V
    1.24 ns from its R and overlap every 5 ns, at every corner and N of the fitted files. With the
    logic's own release order no start between 0 and 10 ns held the model there."""

    OFFSET_S = 2.5e-9 + plant_model.RELEASE_OFFSET_S

    def __init__(self):
        self.armed = True

    def __call__(self, bench, pins):
        if not self.armed or pins.fb_reset or pins.preset_en:
            return pins
        if any(pins.pfd_en) and bench.edge % 4 == 3:
            self.armed = False
            bench.plant.release_offsets_s = [self.OFFSET_S]
            return pins
        return dataclasses.replace(pins, fb_reset=1, pfd_en=(0, 0, 0, 0), pump2_en=0, pump_x2=0)


@cocotb.test()
async def second_stable_state(dut):
    """A start in a false stable state: overlap must make the logic release the loop again (DR6)."""
    async with Case("second_stable_state") as case:
        params = load_params()
        bench = Bench(dut, plant_model.Plant(params))
        bench.core_fault = ReleaseIntoFalseState()
        await reset_and_configure(bench, 12, "ds")
        await until_locked(bench, case, LOCK_LIMIT_CYCLES + RELOCK_LIMIT_CYCLES)
        check_trim(bench, case, params, 12)
        await check_true_lock(bench, case, "ds")
        releases = len(bench.plant.release_times_s())
        case.figures.update({"releases": releases, "overlap_pulses": bench.overlap_seen})
        expect(not bench.core_fault.armed, "the false start was never made")
        expect(bench.overlap_seen > 0, "the plant never raised overlap from the false state")
        expect(releases >= 3, "the loop was not released again after the false start")


@cocotb.test()
async def frequency_error_drops_lock(dut):
    """A 0.5% error with the loop open must drop lock within 400 cycles (R2-3)."""
    async with Case("frequency_error_0p5pct") as case:
        params = load_params()
        bench = await cold_start(dut, case, params, 10, "ds")
        bench.plant.pumps_off = True
        bench.plant.frequency_scale = SLIP_ERROR
        cycles = await bench.run_until(lambda b: b.outputs["locked_o"] == 0, SLIP_LIMIT_CYCLES)
        case.figures["cycles_to_drop"] = cycles
        expect(cycles is not None, f"locked_o held over {SLIP_LIMIT_CYCLES} cycles of a 0.5% error")
        status = await bench.read(STATUS)
        expect(status & 0b10, f"STATUS {status:08b}: loss_of_lock not set")


@cocotb.test()
async def loss_of_lock_and_restart(dut):
    async with Case("loss_of_lock_restart") as case:
        params = load_params()
        bench = await cold_start(dut, case, params, 10, "ds")
        bench.plant.pumps_off = True
        bench.plant.frequency_scale = LOSS_ERROR
        cycles = await bench.run_until(lambda b: b.outputs["locked_o"] == 0, SLIP_LIMIT_CYCLES)
        expect(cycles is not None, "a 1% error with the pumps off never dropped lock")
        bench.plant.pumps_off = False
        releases = len(bench.plant.release_times_s())
        cycles = await bench.run_until(lambda b: b.outputs["locked_o"] == 1, RELOCK_LIMIT_CYCLES)
        case.figures["relock_cycles"] = cycles
        expect(cycles is not None, f"no lock again within {RELOCK_LIMIT_CYCLES} cycles")
        expect(len(bench.plant.release_times_s()) > releases, "lock came back without a new release")
        await check_true_lock(bench, case, "ds")
        status = await bench.read(STATUS)
        expect(status & 0b11 == 0b11, f"STATUS {status:08b}: locked with loss_of_lock held")
        await bench.write(STATUS, 0b10)
        status = await bench.read(STATUS)
        expect(status & 0b11 == 0b01, f"STATUS {status:08b}: loss_of_lock not cleared by writing 1")


@cocotb.test()
@cocotb.parametrize(side=("low", "high"))
async def target_at_band_edge(dut, side):
    """A band forced so that the loop locks near one end of the control range, from a 0.5 VDD release (R2-4)."""
    async with Case(f"band_edge_{side}") as case:
        params = load_params()
        band, voltage = cases.edge_bands(params, 10)[0 if side == "low" else 1]
        code = cases.natural_code(params, 10)
        case.figures.update({"band": band, "lock_share": voltage / params.supply_v, "pump_code": code})
        bench = Bench(dut, plant_model.Plant(params))
        await bench.start()
        await bench.write(BAND, band)
        await bench.write(PUMP, code)
        await bench.write(CTRL, ctrl_value(10, "ds", start=False, band_override=True, pump_override=True))
        await until_locked(bench, case)
        expect(bench.outputs["band_o"] == band, f"band {bench.outputs['band_o']}, not the override {band}")
        await check_true_lock(bench, case, "ds")


@cocotb.test()
@cocotb.parametrize(side=("slow", "fast"))
async def no_band_reaches(dut, side):
    async with Case(f"no_band_{side}") as case:
        ratio = 12 if side == "slow" else 8
        params = cases.scaled(load_params(), cases.no_band_factor(load_params(), ratio, side))
        bench = Bench(dut, plant_model.Plant(params))
        await reset_and_configure(bench, ratio, "ds")
        cycles = await bench.run_until(settled, CAL_FAIL_LIMIT_CYCLES)
        expect(cycles is not None, f"neither cal_fail_o nor locked_o within {CAL_FAIL_LIMIT_CYCLES} cycles")
        case.figures["cal_fail_cycle"] = bench.cycles
        expect(bench.outputs["cal_fail_o"] == 1, "locked_o rose where no band reaches the target")
        stays = await bench.watch(200, lambda b: b.outputs["cal_fail_o"] == 1 and b.outputs["locked_o"] == 0
                                  and b.outputs["pfd_en_o"] == 0)
        expect(stays is None, f"cal_fail_o fell, lock rose or a PFD was enabled {stays} cycles later")
        status = await bench.read(STATUS)
        expect(status & 0b1001 == 0b1000, f"STATUS {status:08b}: cal_fail set, locked clear")
        case.figures["cal_fail_flagged"] = 1


@cocotb.test()
async def mode_switch_while_locked(dut):
    """Double-sampling to conventional and back while locked: lock, band and code held."""
    async with Case("mode_switch") as case:
        params = load_params()
        bench = await cold_start(dut, case, params, 12, "ds")
        band, code = bench.outputs["band_o"], bench.outputs["pump_code_o"]
        releases = len(bench.plant.release_times_s())
        for mode in ("conv", "ds"):
            await bench.write(CTRL, ctrl_value(12, mode, start=False))
            await bench.run(2)
            check_mode_pins(bench, mode)
            broken = await bench.watch(SWITCH_WATCH_CYCLES, lambda b: b.outputs["locked_o"] == 1)
            expect(broken is None, f"locked_o fell {broken} cycles after the switch to {mode}")
            expect(bench.plant_locked(), f"the plant is not within 30 ppm {SWITCH_WATCH_CYCLES} cycles after the switch to {mode}")
            expect((bench.outputs["band_o"], bench.outputs["pump_code_o"]) == (band, code), "band or code moved")
            case.figures[f"phase_error_ps_{mode}"] = bench.phase_error_s() * 1e12
        expect(len(bench.plant.release_times_s()) == releases, "the switch released the loop again")
        case.figures["mode_switch_locked"] = 1


@cocotb.test()
async def registers_and_overrides(dut):
    async with Case("registers_overrides") as case:
        params = load_params()
        band = cases.acceptable_bands(params, 10)[0]
        override = cases.natural_code(params, 10) + PUMP_OVERRIDE_STEP
        bench = Bench(dut, plant_model.Plant(params))
        await bench.start()
        await bench.write(BAND, band)
        await bench.write(PUMP, override)
        written = ctrl_value(10, "ds", start=True, band_override=True, pump_override=True)
        await bench.write(CTRL, written)
        await until_locked(bench, case)
        out = bench.outputs
        expect(out["band_o"] == band and out["pump_code_o"] == override,
               f"band {out['band_o']} and code {out['pump_code_o']}, not the overrides {band} and {override}")
        await check_true_lock(bench, case, "ds")

        reads = {name: await bench.read(address) for name, address in
                 (("ctrl", CTRL), ("band", BAND), ("pump", PUMP), ("trim", TRIM), ("gain", GAIN))}
        case.figures.update(reads)
        expect(reads["ctrl"] == written & ~0x10, f"CTRL reads {reads['ctrl']:#04x}, written {written:#04x}")
        expect(reads["band"] == band | band << 4, f"BAND reads {reads['band']:#04x}")
        expect(reads["pump"] == override, f"PUMP reads {reads['pump']}")
        code = cases.trimmed_code(params, band, 10)
        expect(abs(reads["trim"] - code) <= cases.CODE_SLACK, f"TRIM reads {reads['trim']}, the count rule gives {code}")
        difference = cases.count_difference(params, band, 10)
        expect(abs(reads["gain"] - difference) <= 2 * cases.COUNT_SLACK,
               f"GAIN reads {reads['gain']}, the band's counts differ by {difference:.1f}")


@cocotb.test()
async def bad_register_writes(dut):
    async with Case("bad_writes") as case:
        params = load_params()
        bench = await cold_start(dut, case, params, 10, "ds")
        ctrl = ctrl_value(10, "ds", start=False)
        expect(await bench.read(CTRL) == ctrl, "CTRL does not read back its value")

        await bench.write(CTRL, 0b11 | MODE["ds"] << 2)
        expect(await bench.read(CTRL) == ctrl, "a CTRL write with n_sel 11 was taken")
        await bench.write(BAND, 0x1F)
        expect(await bench.read(BAND) & 0x0F == 0, "a BAND write above 15 was taken")
        for value in (5, 0x50):
            await bench.write(PUMP, value)
            expect(await bench.read(PUMP) == 32, f"a PUMP write of {value} was taken")
        trim = await bench.read(TRIM)
        await bench.write(TRIM, trim ^ 0x3F)
        expect(await bench.read(TRIM) == trim, "a write to TRIM was taken")
        for address in (6, 7):
            await bench.write(address, 0xFF)
            expect(await bench.read(address) == 0, f"address {address} does not read 0")
        expect(bench.outputs["locked_o"] == 1, "a refused write dropped lock")

        await bench.write(CTRL, ctrl_value(10, "reserved", start=False))
        await bench.run(4)
        expect(await bench.read(CTRL) >> 2 & 0b11 == 0b11, "mode 11 is not stored")
        check_mode_pins(bench, "reserved")
        expect(bench.outputs["locked_o"] == 0, "locked_o held in the reserved mode, which is off")
        status = await bench.read(STATUS)
        expect(not status & 0b10, f"STATUS {status:08b}: turning the loop off counted as a loss of lock")

        await bench.write(CTRL, ctrl_value(10, "ds", start=True))
        await until_locked(bench, case)
        await check_true_lock(bench, case, "ds")
