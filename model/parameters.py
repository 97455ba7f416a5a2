import json
import math
from pathlib import Path

# Each section is a table over its own grid, which must be positive and rise. Every other field
# has one row for each grid point, and a row is a number or a list of the length that its column
# axis gives (an integer count, or another field of the section that must also rise). A field is
# "positive" or "finite".
SCHEMAS = {
    "core": {
        "grid": "itune_a",
        "axes": {},
        "fields": {
            "frequency_hz": ("positive", 3),
            "gy_s": ("finite", 3),
            "cy_f": ("positive", 3),
            "gz_s": ("finite", 3),
            "cz_f": ("positive", 3),
            "rx_ohm": ("positive", 3),
            "rx_lag_s": ("finite", 3),
            "rx_x_ohm": ("positive", 3),
            "gm_s": ("positive", 3),
            "gm_lag_s": ("finite", 3),
        },
    },
    "swing": {
        "grid": "itune_a",
        "axes": {"amplitude_v": "positive"},
        "fields": {
            "frequency_hz": ("positive", None),
            "rx_ohm": ("positive", "amplitude_v"),
            "rx_x_ohm": ("positive", "amplitude_v"),
            "gm_s": ("positive", "amplitude_v"),
        },
    },
    "bank": {
        "grid": "frequency_hz",
        "axes": {},
        "fields": {
            "c1_h_f": ("positive", None),
            "g1_h_s": ("finite", None),
            "c2_h_f": ("positive", None),
            "g2_h_s": ("finite", None),
            "c1_l_f": ("positive", None),
            "g1_l_s": ("finite", None),
            "c2_l_f": ("positive", None),
            "g2_l_s": ("finite", None),
        },
    },
    "bias": {
        "grid": "itune_a",
        "axes": {},
        "fields": {
            "ia_ratio": ("positive", None),
            "iba_ratio": ("positive", None),
            "iagc_ratio": ("positive", None),
        },
    },
    "noise_h": {
        "grid": "itune_a",
        "axes": {},
        "fields": {
            "frequency_hz": ("positive", None),
            "current_y_a": ("positive", None),
            "current_z_a": ("positive", None),
        },
    },
    "noise_l": {
        "grid": "itune_a",
        "axes": {},
        "fields": {
            "frequency_hz": ("positive", None),
            "current_y_a": ("positive", None),
            "current_z_a": ("positive", None),
        },
    },
}

# the amplitude loop's block benches, one section a range
LOOP_COLUMNS = 5
STEERING_COLUMNS = 25
for suffix in ("h", "l"):
    SCHEMAS[f"transfer_{suffix}"] = {
        "grid": "itune_a",
        "axes": {"offsets": "finite", "shares": "finite"},
        "fields": {
            **{name: ("finite", None) for name in ("x_v", "vref_v", "c12", "c21", "g1", "g2")},
            **{name: ("positive", None) for name in ("c1", "c2", "gm", "gx", "buffer_gain")},
            **{name: ("finite", "offsets") for name in ("y_from_y_share_0", "y_from_y_share_half",
                                                        "y_from_y_share_1", "z_from_y", "y_from_z",
                                                        "z_from_z")},
        },
    }
    SCHEMAS[f"loop_{suffix}"] = {
        "grid": "itune_a",
        "axes": {},
        "fields": {
            **{name: ("positive", None) for name in ("release_s", "release2_s", "preset_v", "charge_v", "side2_tau_s",
                                                     "high_clamp_v", "integrator_f", "droop_v_s")},
            **{name: ("finite", None) for name in ("start_offset_v", "low_clamp_v")},
            **{name: ("finite", LOOP_COLUMNS) for name in ("v1_amplitude", "held", "side2", "integrator_a")},
            **{name: ("finite", STEERING_COLUMNS) for name in ("ctrl", "ibt_share")},
        },
    }
REQUIRED = ("core", "swing", "bank", "bias")


class ParameterError(Exception):
    pass


def register(name, grid, fields, axes=None):
    """Adds a section, so that later benches are checked like the first ones."""
    SCHEMAS[name] = {"grid": grid, "axes": dict(axes or {}), "fields": dict(fields)}


def _number(value, kind, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{where}: {value!r} is not finite")
    if kind == "positive" and not value > 0:
        raise ParameterError(f"{where}: {value!r} is not positive")
    if kind not in ("positive", "finite"):
        raise ParameterError(f"{where}: unknown kind {kind}")
    return float(value)


def _axis(section, name, field, kind):
    where = f"{name}.{field}"
    if field not in section:
        raise ParameterError(f"section {name} lacks {field}")
    values = section[field]
    if not isinstance(values, list) or len(values) < 2:
        raise ParameterError(f"{where} needs a list of at least two points")
    values = [_number(value, kind, where) for value in values]
    if not all(later > earlier for earlier, later in zip(values, values[1:])):
        raise ParameterError(f"{where} does not rise")
    return values


def check_section(name, section):
    if name not in SCHEMAS:
        raise ParameterError(f"unknown section {name}")
    if not isinstance(section, dict):
        raise ParameterError(f"section {name} is not a table")
    schema = SCHEMAS[name]
    known = {schema["grid"], *schema["axes"], *schema["fields"]}
    unknown = sorted(set(section) - known)
    if unknown:
        raise ParameterError(f"section {name} has unknown fields {', '.join(unknown)}")

    # grid and axes
    grid = _axis(section, name, schema["grid"], "positive")
    axes = {field: _axis(section, name, field, kind) for field, kind in schema["axes"].items()}

    # one row a grid point, each of its column count
    for field, (kind, columns) in schema["fields"].items():
        where = f"{name}.{field}"
        if field not in section:
            raise ParameterError(f"section {name} lacks {field}")
        rows = section[field]
        if not isinstance(rows, list) or len(rows) != len(grid):
            count = len(rows) if isinstance(rows, list) else "no"
            raise ParameterError(f"{where} has {count} rows, its grid has {len(grid)}")
        width = len(axes[columns]) if isinstance(columns, str) else columns
        for index, row in enumerate(rows):
            if width is None:
                _number(row, kind, f"{where}[{index}]")
                continue
            if not isinstance(row, list) or len(row) != width:
                raise ParameterError(f"{where}[{index}] is not a row of {width}")
            for column, value in enumerate(row):
                _number(value, kind, f"{where}[{index}][{column}]")
    return section


def check(parameters, required=REQUIRED):
    if not isinstance(parameters, dict):
        raise ParameterError("the parameter file is not a table")
    if not isinstance(parameters.get("corner"), str) or not parameters["corner"]:
        raise ParameterError("the parameter file names no corner")
    _number(parameters.get("vdd"), "positive", "vdd")
    missing = [name for name in required if name not in parameters]
    if missing:
        raise ParameterError(f"the parameter file lacks {', '.join(missing)}")
    for name, section in parameters.items():
        if name not in ("corner", "vdd"):
            check_section(name, section)
    return parameters


def write(path, parameters, required=REQUIRED):
    check(parameters, required)
    Path(path).write_text(json.dumps(parameters, indent=1) + "\n")


def read(path, required=REQUIRED):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: {error}") from None
    return check(parameters, required)
