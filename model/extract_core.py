import math
from pathlib import Path

import numpy as np

from model import parameters
from sine import spice

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

# the grid that every itune deck steps through, and the swing deck's amplitude steps
ITUNE_GRID = [0.5e-6 * 2 ** (step / 2) for step in range(13)]
AMPLITUDES = [0.01, 0.07, 0.10, 0.14, 0.18]
CORE_FREQUENCIES = 3


class ExtractError(Exception):
    pass


def rows(log, tag, width):
    """A deck's table, every line of which starts with tag and holds exactly width numbers."""
    table = []
    for line in log.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] != tag:
            raise ExtractError(f"unexpected line in the {tag} table: {line.strip()}")
        if len(words) != width + 1:
            raise ExtractError(f"{tag} line has {len(words) - 1} values, expected {width}: {line.strip()}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise ExtractError(f"{tag} line is not numeric: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise ExtractError(f"{tag} line holds a value that is not finite: {line.strip()}")
        table.append(values)
    return table


def _grid_rows(table, tag, per_point):
    """Rows grouped by their itune, which must follow the deck's grid exactly."""
    if len(table) != len(ITUNE_GRID) * per_point:
        raise ExtractError(f"{len(table)} {tag} lines, expected {len(ITUNE_GRID) * per_point}")
    groups = []
    for index, itune in enumerate(ITUNE_GRID):
        group = table[index * per_point:(index + 1) * per_point]
        if any(not math.isclose(row[0], itune, rel_tol=1e-4) for row in group):
            raise ExtractError(f"{tag} lines out of order at itune {itune:.4g} A")
        groups.append(group)
    return groups


def core_section(log):
    groups = _grid_rows(rows(log, "core_row", 12), "core_row", CORE_FREQUENCIES)
    section = {name: [] for name in parameters.SCHEMAS["core"]["fields"]}
    section["itune_a"] = list(ITUNE_GRID)
    for group in groups:
        columns = {name: [] for name in parameters.SCHEMAS["core"]["fields"]}
        for _, frequency, *values in group:
            y11, y21, yx, y12, y22 = (complex(values[k], values[k + 1]) for k in range(0, 10, 2))
            w = 2 * math.pi * frequency

            # the loop's signs: y into z pushes current out of z, z into y sinks it from y
            if not (y21.real < 0 and yx.real < 0 and y12.real > 0):
                raise ExtractError(f"transfer of the wrong sign at {frequency:.4g} Hz: y21 {y21:.3g}, "
                                   f"yx {yx:.3g}, y12 {y12:.3g}")
            columns["frequency_hz"].append(frequency)
            columns["gy_s"].append(y11.real)
            columns["cy_f"].append(y11.imag / w)
            columns["gz_s"].append(y22.real)
            columns["cz_f"].append(y22.imag / w)
            columns["rx_ohm"].append(1 / abs(y21))
            columns["rx_lag_s"].append(lag(-y21, w))
            columns["rx_x_ohm"].append(1 / abs(yx))
            columns["gm_s"].append(abs(y12))
            columns["gm_lag_s"].append(lag(y12, w))
        for name, values in columns.items():
            section[name].append(values)
    return section


def lag(transfer, w):
    """Delay of a transfer whose ideal phase is zero, positive for a lag."""
    return -math.atan2(transfer.imag, transfer.real) / w


def fundamental(cycles, signal):
    """In-phase and quadrature parts of the fundamental over whole cycles, against sin(2 pi cycles)."""
    cycles = np.asarray(cycles, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if cycles.ndim != 1 or cycles.shape != signal.shape or len(cycles) < 16:
        raise ExtractError("a fundamental needs at least 16 points of equal length")
    if not (np.all(np.isfinite(cycles)) and np.all(np.isfinite(signal))):
        raise ExtractError("record holds NaN or infinite values")
    if not np.all(np.diff(cycles) > 0):
        raise ExtractError("time does not rise")
    span = cycles[-1] - cycles[0]
    if abs(span - round(span)) > 0.02 or round(span) < 1:
        raise ExtractError(f"record spans {span:.3f} cycles, not a whole number")
    angle = 2 * np.pi * cycles
    in_phase = 2 / span * np.trapezoid(signal * np.sin(angle), cycles)
    quadrature = 2 / span * np.trapezoid(signal * np.cos(angle), cycles)
    return in_phase, quadrature


def swing_point(path):
    """Describing functions of one itune point from the swing deck's record."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ExtractError(f"{path}: {error}") from None
    if data.shape[1] != 6:
        raise ExtractError(f"{path}: {data.shape[1]} columns, expected 6")
    _, cycles, amplitude, current_z, current_x, current_y = data.T
    if cycles[-1] < 2 * len(AMPLITUDES) - 1e-6:
        raise ExtractError(f"{path}: ends after {cycles[-1]:.3f} cycles")
    rx, rx_x, gm = [], [], []
    for step, size in enumerate(AMPLITUDES):

        # the second cycle of each step, where the block has settled, on an even grid of its own
        inside = (cycles >= 2 * step + 1 - 0.05) & (cycles <= 2 * step + 2 + 0.05)
        if inside.sum() < 16:
            raise ExtractError(f"{path}: {inside.sum()} points in the cycle at {size * 1e3:g} mV")
        if cycles[inside][0] > 2 * step + 1 + 1e-6 or cycles[inside][-1] < 2 * step + 2 - 1e-6:
            raise ExtractError(f"{path}: the cycle at {size * 1e3:g} mV is not covered")
        even = np.linspace(2 * step + 1, 2 * step + 2, 129)
        drive = np.interp(even, cycles[inside], amplitude[inside])
        if not np.allclose(drive[8:-8], size, rtol=1e-3):
            raise ExtractError(f"{path}: drive is not {size * 1e3:g} mV in its measured cycle")
        into_z, _ = fundamental(even, np.interp(even, cycles[inside], current_z[inside]))
        into_x, _ = fundamental(even, np.interp(even, cycles[inside], current_x[inside]))
        into_y, _ = fundamental(even, np.interp(even, cycles[inside], current_y[inside]))
        if not (into_z < 0 and into_x < 0 and into_y > 0):
            raise ExtractError(f"{path}: fundamental of the wrong sign at {size * 1e3:g} mV")
        rx.append(-size / into_z)
        rx_x.append(-size / into_x)
        gm.append(into_y / size)
    return rx, rx_x, gm


def swing_section(log, folder):
    files = swing_files(log)
    if len(files) != len(ITUNE_GRID) or any(not math.isclose(found, itune, rel_tol=1e-4)
                                            for (found, _), itune in zip(files, ITUNE_GRID)):
        raise ExtractError("swing records do not follow the itune grid")
    section = {"itune_a": list(ITUNE_GRID), "amplitude_v": list(AMPLITUDES),
               "frequency_hz": [], "rx_ohm": [], "rx_x_ohm": [], "gm_s": []}
    for itune, (_, name) in zip(ITUNE_GRID, files):
        rx, rx_x, gm = swing_point(Path(folder) / name)
        section["frequency_hz"].append(690e3 * (itune / 8e-6) ** 0.55)
        section["rx_ohm"].append(rx)
        section["rx_x_ohm"].append(rx_x)
        section["gm_s"].append(gm)
    return section


def swing_files(log):
    found = []
    for line in log.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] != "swing_file" or len(words) != 3:
            raise ExtractError(f"garbled line in the swing table: {line.strip()}")
        try:
            found.append((float(words[1]), words[2]))
        except ValueError:
            raise ExtractError(f"garbled line in the swing table: {line.strip()}") from None
    return found


def bank_section(log):
    table = rows(log, "bank_row", 9)
    if len(table) < 2:
        raise ExtractError(f"{len(table)} bank_row lines")
    names = ["frequency_hz", "c1_h_f", "g1_h_s", "c2_h_f", "g2_h_s", "c1_l_f", "g1_l_s", "c2_l_f", "g2_l_s"]
    return {name: [row[index] for row in table] for index, name in enumerate(names)}


def bias_section(log):
    groups = _grid_rows(rows(log, "bias_row", 4), "bias_row", 1)
    return {
        "itune_a": list(ITUNE_GRID),
        "ia_ratio": [group[0][1] for group in groups],
        "iba_ratio": [group[0][2] for group in groups],
        "iagc_ratio": [group[0][3] for group in groups],
    }


def run_deck(folder, name, header, netlist, vdd):
    """Runs one deck and returns the table that it appends to its own text file.

    ngspice's notes on stderr can land inside a line that it echoes to stdout, so tables go to
    a file, which is removed first because the deck appends to it.
    """
    folder = Path(folder) / name
    table = folder / f"{name}.txt"
    if table.exists():
        table.unlink()
    text = spice.deck(DECKS / f"{name}.sp", header, netlist, {"vdd": vdd}, includes=())
    try:
        spice.run(folder, f"{name}.sp", text)
    except spice.SpiceError as error:
        raise ExtractError(str(error)) from None
    if not table.is_file():
        raise ExtractError(f"{table}: no such file")
    return table.read_text(errors="replace")


def extract(folder, header, netlist, vdd):
    """The core, swing, bank and bias sections from the block decks at one corner."""
    folder = Path(folder)
    sections = {
        "core": core_section(run_deck(folder, "core", header, netlist, vdd)),
        "swing": swing_section(run_deck(folder, "swing", header, netlist, vdd), folder / "swing"),
        "bank": bank_section(run_deck(folder, "bank", header, netlist, vdd)),
        "bias": bias_section(run_deck(folder, "bias", header, netlist, vdd)),
    }
    for name, section in sections.items():
        try:
            parameters.check_section(name, section)
        except parameters.ParameterError as error:
            raise ExtractError(str(error)) from None
    return sections
