import dataclasses
import json
import math
import pathlib

CODES = 64
PHASES = 4
DIVIDE_RATIOS = (8, 10, 12)

# mode code: (pfd_en for 0, 90, 180, 270, pump2_en, pump_x2)
MODES = {
    0: ((0, 0, 0, 0), 0, 0),
    1: ((1, 0, 1, 0), 0, 1),
    2: ((1, 1, 1, 1), 1, 0),
    3: ((0, 0, 0, 0), 0, 0),
}
MODE_NAMES = {"off": 0, "conv": 1, "ds": 2}


class ParameterError(ValueError):
    pass


@dataclasses.dataclass
class Parameters:
    reference_frequency_hz: float
    divide_ratio: int
    mode_code: int
    supply_v: float
    band_control_points_v: list       # shared by every band
    band_frequencies_hz: list         # one row a band, band 0 fastest, None for a band not measured
    pump_unit_current_a: float
    pump1_up_current_a: list          # indexed by pump code 0..63
    pump1_dn_current_a: list
    pump2_up_current_a: list
    pump2_dn_current_a: list
    pump1_x2_ratio: float
    vctrl_leakage_a: float            # positive charges vctrl
    pfd_reset_delay_s: float
    filter_r_ohm: float
    filter_cz_f: float
    filter_cp_f: float
    reference_quad_spacings_s: list   # R0-R90, R90-R180, R180-R270, R270-R0
    feedback_quad_spacings_s: list    # V0-V90, V90-V180, V180-V270, V270-V0
    # rows of [code, x2, hold_v, ratio]: pump 1's charge per second of phase error in pulses over
    # its DC current at that code (times pump1_x2_ratio with x2); required in a file
    pump1_pulse_gain: list = dataclasses.field(default_factory=list)
    generator: str = ""               # what wrote the file, empty for one written by hand

    def __post_init__(self):
        check(self)

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    def to_dict(self):
        return dataclasses.asdict(self)


def measured_bands(params):
    """Band codes whose row was measured."""
    return [band for band, row in enumerate(params.band_frequencies_hz) if row is not None]


FIELDS = [field.name for field in dataclasses.fields(Parameters)]
OPTIONAL = {"generator"}
VECTORS = {
    "band_control_points_v": None,
    "pump1_up_current_a": CODES,
    "pump1_dn_current_a": CODES,
    "pump2_up_current_a": CODES,
    "pump2_dn_current_a": CODES,
    "reference_quad_spacings_s": PHASES,
    "feedback_quad_spacings_s": PHASES,
}
TABLES = {"band_frequencies_hz"}
INTEGERS = {"divide_ratio", "mode_code"}


# FIELD CHECKS

def number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{name}: {value!r} is not finite")
    return float(value)


def vector(name, value, length=None):
    if not isinstance(value, (list, tuple)):
        raise ParameterError(f"{name}: expected a list of numbers, got {value!r}")
    if length is not None and len(value) != length:
        raise ParameterError(f"{name}: expected {length} values, got {len(value)}")
    return [number(f"{name}[{index}]", item) for index, item in enumerate(value)]


def positive(name, value):
    if not value > 0:
        raise ParameterError(f"{name}: must be positive, got {value!r}")


def check(params):
    if not isinstance(params.generator, str):
        raise ParameterError(f"generator: {params.generator!r} is not a string")
    for name in FIELDS:
        value = getattr(params, name)
        if name in OPTIONAL or name == "pump1_pulse_gain":
            continue
        if name in VECTORS:
            setattr(params, name, vector(name, value, VECTORS[name]))
        elif name in TABLES:
            if not isinstance(value, (list, tuple)) or not value:
                raise ParameterError(f"{name}: expected a list of bands")
            rows = [None if row is None else vector(f"{name}[{band}]", row) for band, row in enumerate(value)]
            if all(row is None for row in rows):
                raise ParameterError(f"{name}: no band was measured")
            setattr(params, name, rows)
        elif name in INTEGERS:
            value = number(name, value)
            if value != int(value):
                raise ParameterError(f"{name}: {value!r} is not an integer")
            setattr(params, name, int(value))
        else:
            setattr(params, name, number(name, value))

    if params.divide_ratio not in DIVIDE_RATIOS:
        raise ParameterError(f"divide_ratio: {params.divide_ratio} is not one of {DIVIDE_RATIOS}")
    if params.mode_code not in MODES:
        raise ParameterError(f"mode_code: {params.mode_code} is not 0..3")
    for name in ("reference_frequency_hz", "supply_v", "pump_unit_current_a", "pump1_x2_ratio",
                 "filter_r_ohm", "filter_cz_f", "filter_cp_f"):
        positive(name, getattr(params, name))
    if params.pfd_reset_delay_s < 0:
        raise ParameterError("pfd_reset_delay_s: must not be negative")

    points = params.band_control_points_v
    if len(points) < 2 or any(b <= a for a, b in zip(points, points[1:])):
        raise ParameterError("band_control_points_v: need two or more strictly increasing voltages")
    for band, row in enumerate(params.band_frequencies_hz):
        if row is None:
            continue
        if len(row) != len(points):
            raise ParameterError(f"band_frequencies_hz[{band}]: {len(row)} values for {len(points)} control points")
        if row[0] <= 0 or any(b <= a for a, b in zip(row, row[1:])):
            raise ParameterError(f"band_frequencies_hz[{band}]: must be positive and rise with the control voltage")

    for name in ("pump1_up_current_a", "pump1_dn_current_a", "pump2_up_current_a", "pump2_dn_current_a"):
        if any(current < 0 for current in getattr(params, name)):
            raise ParameterError(f"{name}: a current is negative")
    for name in ("reference_quad_spacings_s", "feedback_quad_spacings_s"):
        if any(spacing <= 0 for spacing in getattr(params, name)):
            raise ParameterError(f"{name}: every spacing must be positive")
    params.pump1_pulse_gain = pulse_gain_rows(params.pump1_pulse_gain)


def pulse_gain_rows(value):
    """Rows of [code, x2, hold_v, ratio], sorted by x2 and code; one row a (code, x2)."""
    name = "pump1_pulse_gain"
    if not isinstance(value, (list, tuple)):
        raise ParameterError(f"{name}: expected a list of [code, x2, hold_v, ratio] rows, got {value!r}")
    rows, seen = [], set()
    for index, row in enumerate(value):
        code, x2, hold, ratio = vector(f"{name}[{index}]", row, 4)
        if code != int(code) or not 0 <= code < CODES:
            raise ParameterError(f"{name}[{index}]: code {code!r} is not 0..{CODES - 1}")
        if x2 not in (0, 1):
            raise ParameterError(f"{name}[{index}]: x2 {x2!r} is not 0 or 1")
        if not hold > 0:
            raise ParameterError(f"{name}[{index}]: hold_v must be positive, got {hold!r}")
        if not 0 < ratio <= 2:
            raise ParameterError(f"{name}[{index}]: ratio {ratio!r} is not in (0, 2]")
        if (int(code), int(x2)) in seen:
            raise ParameterError(f"{name}[{index}]: code {int(code)} with x2 {int(x2)} is given twice")
        seen.add((int(code), int(x2)))
        rows.append([int(code), int(x2), hold, ratio])
    return sorted(rows, key=lambda row: (row[1], row[0]))


# JSON

def from_dict(data):
    if not isinstance(data, dict):
        raise ParameterError("parameter file must hold one JSON object")
    missing = [name for name in FIELDS if name not in data and name not in OPTIONAL]
    extra = sorted(set(data) - set(FIELDS))
    if missing:
        raise ParameterError(f"missing field(s): {', '.join(missing)}")
    if extra:
        raise ParameterError(f"unknown field(s): {', '.join(extra)}")
    return Parameters(**data)


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not valid JSON ({error})") from None
    try:
        return from_dict(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def save(params, path):
    check(params)
    # the generator goes first
    values = params.to_dict()
    order = ["generator"] * bool(values["generator"]) + [name for name in FIELDS if name != "generator"]
    lines = [f' "{name}": {json.dumps(values[name])}' for name in order]
    # the first field shares the brace's line, so a generated file says so on its first line
    pathlib.Path(path).write_text("{" + ",\n".join(lines) + "\n}\n")


def mode_code(name):
    if name not in MODE_NAMES:
        raise ParameterError(f"mode {name!r} is not one of {sorted(MODE_NAMES)}")
    return MODE_NAMES[name]
