"""Development figures of the preset: settling of Cz, level accuracy and ladder current."""

import sys

from benches import ngspice

CELLS = ["bias_gen", "loop_filter"]

RAMP = 200e-12
SWITCH = 40e-9            # preset moves from 0.35 to 0.65 VDD
MIDDLE = 100e-9           # and on to 0.5 VDD
RELEASE = 160e-9          # preset_en falls
STOP = 190e-9
MAX_STEP = 5e-12          # 50 ps steps stop with "timestep too small" at the level change
TOLERANCE = 1e-3


def body(vdd):
    def pin(name, text):
        return f"V{name} {name}_src 0 {text}\nR{name} {name}_src {name} 1k"

    low = 0.35 * vdd
    return "\n".join([
        ".options method=trap",
        f"Vsupply vdd 0 PWL(0 0 {RAMP:.3e} {{vdd}})",
        pin("preset_en", f"PWL(0 0 {RAMP:.3e} {{vdd}} {RELEASE:.4e} {{vdd}} {RELEASE + 30e-12:.4e} 0)"),
        pin("preset_sel0", f"PWL(0 0 {RAMP:.3e} {{vdd}} {SWITCH:.4e} {{vdd}} {SWITCH + 30e-12:.4e} 0)"),
        pin("preset_sel1", f"PWL(0 0 {SWITCH:.4e} 0 {SWITCH + 30e-12:.4e} {{vdd}} "
                           f"{MIDDLE:.4e} {{vdd}} {MIDDLE + 30e-12:.4e} 0)"),
        "Xbias pb0 pb1 pb2 pb3 vdd 0 bias_gen",
        "Xfilter vctrl preset_en preset_sel0 preset_sel1 vdd 0 loop_filter",
        "Cw_vctrl vctrl 0 {wire_cap}",
        f".ic v(xfilter.cz)={low:.5f} v(vctrl)={low:.5f}",
    ])


def control(vdd):
    low = f"from={SWITCH - 5e-9:.4e} to={SWITCH - 1e-9:.4e}"
    high = f"from={MIDDLE - 5e-9:.4e} to={MIDDLE - 1e-9:.4e}"
    middle = f"from={RELEASE - 5e-9:.4e} to={RELEASE - 1e-9:.4e}"
    after = f"from={STOP - 10e-9:.4e} to={STOP:.4e}"
    return "\n".join([
        f"tran 1p {STOP:.4e} 0 {MAX_STEP:.3e} uic",
        f"meas tran cz_low avg v(xfilter.cz) {low}",
        f"meas tran cz_high avg v(xfilter.cz) {high}",
        f"meas tran cz_middle avg v(xfilter.cz) {middle}",
        f"meas tran supply_high avg i(Vsupply) {high}",
        f"meas tran supply_middle avg i(Vsupply) {middle}",
        f"meas tran supply_off avg i(Vsupply) {after}",
    ])


def settle_control(vdd, target):
    return "\n".join([
        f"tran 1p {MIDDLE:.4e} 0 {MAX_STEP:.3e} uic",
        f"meas tran cz_within when v(xfilter.cz)={target - TOLERANCE:.5f} rise=1 td={SWITCH:.4e}",
        f"meas tran vctrl_within when v(vctrl)={target - TOLERANCE:.5f} rise=1 td={SWITCH:.4e}",
    ])


def main():
    ctx = ngspice.from_environment(CELLS, __file__)
    vdd = ctx.vdd
    output = ngspice.run(ctx, "preset_levels", body(vdd), control(vdd))
    levels = ngspice.measures(output, ["cz_low", "cz_high", "cz_middle", "supply_high",
                                       "supply_middle", "supply_off"])
    output = ngspice.run(ctx, "preset_settle", body(vdd), settle_control(vdd, levels["cz_high"]))
    settle = ngspice.measures(output, ["cz_within", "vctrl_within"])

    span = levels["cz_high"] - levels["cz_low"]
    print(f"settle_cz_ns = {(settle['cz_within'] - SWITCH) * 1e9:.2f}")
    print(f"settle_vctrl_ns = {(settle['vctrl_within'] - SWITCH) * 1e9:.2f}")
    print(f"span_error_pct = {(span / (0.3 * vdd) - 1) * 100:.3f}")
    print(f"low_error_mv = {(levels['cz_low'] - 0.35 * vdd) * 1e3:.2f}")
    print(f"high_error_mv = {(levels['cz_high'] - 0.65 * vdd) * 1e3:.2f}")
    print(f"middle_error_mv = {(levels['cz_middle'] - 0.5 * vdd) * 1e3:.2f}")
    print(f"preset_high_ua = {(levels['supply_off'] - levels['supply_high']) * 1e6:.1f}")
    print(f"preset_middle_ua = {(levels['supply_off'] - levels['supply_middle']) * 1e6:.1f}")
    print(f"supply_off_ua = {-levels['supply_off'] * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ngspice.SimulationError as error:
        print(f"preset_dev failed: {error}", file=sys.stderr)
        sys.exit(1)
