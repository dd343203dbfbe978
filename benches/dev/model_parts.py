"""One part of the model bench at one corner, against the figures of an earlier whole run.

python3 -m benches.dev.model_parts PART CORNER RUN_FOLDER [NAME=VALUE ...]
PART is pumps, reset, bands, ring_noise or loop_noise. RUN_FOLDER holds the earlier run's
header.spice, cells.spice, fitted.json and noise.json. NAME=VALUE sets a module constant first,
for example blocks.PUMP_MAX_STEP=2e-10.
"""

import json
import pathlib
import sys
import time

import numpy as np

from benches import blocks, loop_noise, model_bench, ngspice, ring_noise


def context(corner_name, run):
    corner = dict(ngspice.corners()[corner_name])
    workdir = ngspice.ROOT / "build" / "dev" / "model_parts" / corner_name
    return ngspice.Context(corner, run / "header.spice", run / "cells.spice", workdir)


def relative(new, old):
    new, old = np.asarray(new, dtype=float), np.asarray(old, dtype=float)
    return float(np.max(np.abs(new - old) / np.maximum(np.abs(old), 1e-30)))


def main(argv):
    part, corner_name, run = argv[0], argv[1], pathlib.Path(argv[2])
    modules = {"blocks": blocks, "loop_noise": loop_noise, "ring_noise": ring_noise, "model_bench": model_bench}
    for setting in argv[3:]:
        name, value = setting.split("=")
        module, constant = name.split(".")
        setattr(modules[module], constant, type(getattr(modules[module], constant))(float(value)))
        print(f"set {name} = {value}")
    ctx = context(corner_name, run)
    fitted = json.loads((run / "fitted.json").read_text())
    noise = json.loads((run / "noise.json").read_text())
    hold = model_bench.hold_voltage(ctx.vdd, np.array(fitted["band_control_points_v"]),
                                    np.array(fitted["band_frequencies_hz"]))
    started = time.monotonic()

    if part == "pumps":
        pumps = blocks.pump_currents(ctx, hold)
        for key in ("pump1_up_current_a", "pump1_dn_current_a", "pump2_up_current_a", "pump2_dn_current_a"):
            print(f"{key} worst change {100 * relative(pumps[key][8:], fitted[key][8:]):.3f}%")
        for key in ("pump1_x2_ratio", "pump_unit_current_a", "vctrl_leakage_a"):
            print(f"{key} {pumps[key]:.6g} against {fitted[key]:.6g}")
    elif part == "reset":
        delay = blocks.reset_delay(ctx, hold)
        print(f"reset_delay_ps {delay * 1e12:.3f} against {fitted['pfd_reset_delay_s'] * 1e12:.3f}")
    elif part == "bands":
        volts, table = blocks.band_table(ctx)
        old = np.array(fitted["band_frequencies_hz"])
        print(f"band table worst change {100 * relative(table, old):.4f}%")
        slopes = np.diff(table, axis=1) / np.diff(volts)
        old_slopes = np.diff(old, axis=1) / np.diff(volts)
        print(f"local gain worst change {100 * relative(slopes, old_slopes):.3f}%")
        np.save(ctx.workdir / "bands.npy", table)
    elif part == "ring_noise":
        ring = ring_noise.ring_phase_noise(ctx, noise["band"], noise["vctrl_v"], model_bench.RING_OFFSETS)
        old = noise["ring"]
        for key in ("frequency_hz", "power_w", "isf_rms", "kick_linearity", "flicker_corner_hz", "fom_dbc_hz"):
            print(f"{key} {ring[key]:.6g} against {old[key]:.6g}")
        at = model_bench.at_offset(ring["offsets_hz"], ring["l_dbc_hz"], 1e6)
        print(f"l_1mhz {at:.3f} against {old['l_1mhz_dbc_hz']:.3f}")
        print(f"l_dbc worst change {np.max(np.abs(np.array(ring['l_dbc_hz']) - np.array(old['l_dbc_hz']))):.3f} dB")
    elif part == "loop_noise":
        result = loop_noise.estimate(ctx, noise["vctrl_v"], noise["kvco_hz_per_v"], noise["pump_code"], None,
                                     noise["static_error_s"], noise["pump_current_a"] / (
                                         0.5 * (noise["pump_up_current_a"] + noise["pump_dn_current_a"])))
        print(f"reset_share {result['reset_share']:.5f} against {noise['reset_share']:.5f}")
        for name, value in result["by_source_ps"].items():
            print(f"rj_{name}_ps {value:.5f} against {noise['by_source_ps'][name]:.5f}")
        for name, value in result["clock_jitter_fs"].items():
            print(f"edge_{name}_fs {value:.3f} against {noise['clock_jitter_fs'][name]:.3f}")
    else:
        raise SystemExit(f"unknown part {part}")
    print(f"seconds {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
