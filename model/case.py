from model import figures
from model import linear
from model import loop

SETTLE_S = 200e-9
STEP_S = 500e-12           # below 1.25 ns, so only pump 1 acts
SETTLE_STEP_S = 200e-9     # the slowest closed-loop pole is about 30 ns
# The zero's own tail decays with R Cz (74 ns at ss_hot), which after 200 ns still drifted 1.7 ps
# over the hold against 1.2 ps for 30 ppm, so the settling also lasts four of it.
TAIL_TIME_CONSTANTS = 4
HOLD_S = 40e-9             # eight 200 MHz periods
START_ERROR_S = 100e-12    # first V0 edge after the first R0 edge


def step_settling_s(params):
    return max(SETTLE_STEP_S, TAIL_TIME_CONSTANTS * params.filter_r_ohm * params.filter_cz_f)


def step_case(params, mode_code=None, divide_ratio=None, settle_s=SETTLE_S, step_s=STEP_S,
              settle_step_s=None, hold_s=HOLD_S, start_error_s=START_ERROR_S):
    """Preset to the lock point, settle, step the reference delay, settle and hold."""
    settle_step_s = step_settling_s(params) if settle_step_s is None else settle_step_s
    ratio = params.divide_ratio if divide_ratio is None else divide_ratio
    mode = params.mode_code if mode_code is None else mode_code
    linear_figures = linear.loop_figures(params, ratio, mode)
    band, code = linear_figures["band"], linear_figures["pump_code"]
    stop = settle_s + settle_step_s + hold_s
    run = loop.simulate(params, band, code, stop, linear_figures["vctrl_v"], phase_error_s=start_error_s,
                        step_time_s=settle_s, step_s=step_s, mode_code=mode, divide_ratio=ratio)

    start = stop - hold_s
    locked, drift, missing = figures.lock_check(run.reference_rising_s, run.fb_rising_s, start, stop)
    spe = figures.static_phase_error(run.r_edges_s, run.v_edges_s, start, stop)
    result = {
        "band": band,
        "pump_code": code,
        "kvco_ghz_per_v": linear_figures["kvco_hz_per_v"] / 1e9,
        "locked": int(locked),
        "drift_ps": drift * 1e12,
        "missing_cycles": missing,
        "spe_ps": abs(spe) * 1e12,
        "spe_signed_ps": spe * 1e12,
        "overlap_pulses": int(run.overlap_s.size),
        "bw_mhz": linear_figures["bw_hz"] / 1e6,
        "pm_deg": linear_figures["pm_deg"],
    }
    return run, result
