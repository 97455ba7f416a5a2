import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import extract_loop, frequency, noise, parameters, quadrature, settling, spectrum  # noqa: E402

ITUNE_MIN = 0.5e-6
ITUNE_MAX = 32e-6
POINTS = 33
BANDS = {1: (200e3, 800e3), 0: (50e3, 200e3)}

# The long spectrum takes seconds a point, so it runs on every eighth point of the grid and is
# interpolated in log ITUNE between them.
SPECTRUM_EVERY = 8
NOISE_OFFSET_HZ = 10e3

# the settling model and the long spectra read the loop sections as point lists, once a file
_LOOP_POINTS = {}
_THD = {}


def _loop_points(values):
    key = id(values)
    if key not in _LOOP_POINTS:
        _LOOP_POINTS[key] = (values, extract_loop.loop_points(values))
    return _LOOP_POINTS[key][1]


def point(values, itune, range_h):
    """One row of the sweep at the amplitude that the loop holds, VDD/18 at Y."""
    settled = quadrature.at(values, itune, range_h, values["vdd"] / 18)
    small, _ = frequency.w0(values, itune, range_h)
    return {
        "f_khz": settled["f_hz"] / 1e3,
        "f_small_khz": small / 2 / math.pi / 1e3,
        "phase_err_deg": settled["phase_err_deg"],
        "ratio": settled["ratio"],
        "z_mv": settled["amplitude_z_v"] * 1e3,
        "loop_g_us": settled["loop_g_s"] * 1e6,
    }


def settling_figures(values, itune, range_h):
    """Start-up of the envelope model from the supply ramp, counted as the osc bench counts it."""
    angular, _, _ = frequency.settled(values, itune, range_h, values["vdd"] / 18)
    found = settling.figures(_loop_points(values), itune, range_h, angular=angular)
    return {"cycles90": found["cycles90"], "cycles_settle": found["cycles_settle"], "overshoot": found["overshoot"]}


def noise_estimate(values, itune, range_h):
    return {"noise_dbc_hz": noise.dbc_hz(values, itune, range_h, NOISE_OFFSET_HZ)}


def long_spectrum(values, itune, range_h):
    """THD of V1 from the two-state equation, interpolated in log ITUNE between every eighth grid point."""
    key = (id(values), range_h)
    if key not in _THD:
        itunes = grid()[::SPECTRUM_EVERY]
        if itunes[-1] != grid()[-1]:
            itunes.append(grid()[-1])
        found = [spectrum.harmonics(_loop_points(values), value, range_h)["thd_pct"] for value in itunes]
        _THD[key] = (values, np.log(itunes), np.array(found))
    _, where, thd = _THD[key]
    return {"thd_pct": float(np.interp(math.log(itune), where, thd))}


COLUMNS = [point, settling_figures, noise_estimate, long_spectrum]


def grid():
    step = math.log(ITUNE_MAX / ITUNE_MIN) / (POINTS - 1)
    return [ITUNE_MIN * math.exp(step * index) for index in range(POINTS)]


def sweep(files):
    rows = []
    for path in files:
        values = parameters.read(path)
        for range_h in (1, 0):
            for itune in grid():
                row = {"corner": values["corner"], "range": "H" if range_h else "L", "itune_ua": itune * 1e6}
                for column in COLUMNS:
                    row.update(column(values, itune, range_h))
                rows.append(row)
    return rows


def band_itune(chosen, frequency_hz):
    """ITUNE in uA at which the model reaches a frequency, interpolated in log ITUNE, or None outside the sweep."""
    rates = np.array([row["f_khz"] * 1e3 for row in chosen])
    itunes = np.array([row["itune_ua"] for row in chosen])
    if not rates[0] <= frequency_hz <= rates[-1] or np.any(np.diff(rates) <= 0):
        return None
    return float(np.exp(np.interp(math.log(frequency_hz), np.log(rates), np.log(itunes))))


def _span(values, digits=3):
    return f"{min(values):.{digits}g} to {max(values):.{digits}g}"


def summary(rows, files):
    lines = [
        "| Corner | Range | ITUNE at band edges (uA) | Phase error (deg) | V1/V2 | THD (%) | cycles90 "
        "| cycles_settle | Overshoot | Noise estimate (dBc/Hz at 10 kHz) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in dict.fromkeys(row["corner"] for row in rows):
        for name, range_h in (("H", 1), ("L", 0)):
            chosen = [row for row in rows if row["corner"] == corner and row["range"] == name]
            band = BANDS[range_h]
            edges = [band_itune(chosen, edge) for edge in band]
            edge_text = " and ".join("outside" if edge is None else f"{edge:.3g}" for edge in edges)
            inside = [row for row in chosen if band[0] <= row["f_khz"] * 1e3 <= band[1]] or chosen
            worst_phase = max(inside, key=lambda row: abs(row["phase_err_deg"]))["phase_err_deg"]
            lines.append(
                f"| {corner} | {name} | {edge_text} | {worst_phase:.3g} | {_span([row['ratio'] for row in inside])} "
                f"| {max(row['thd_pct'] for row in inside):.3g} | {max(row['cycles90'] for row in inside):.3g} "
                f"| {max(row['cycles_settle'] for row in inside):.3g} | {max(row['overshoot'] for row in inside):.4g} "
                f"| {max(row['noise_dbc_hz'] for row in inside):.4g} |")
    lines += [
        "",
        "Every figure is from the model, over the ITUNE points whose frequency lies inside the band "
        "(50 to 200 kHz in range L, 200 to 800 kHz in range H). The phase error is the point farthest from "
        "90 degrees, V1/V2 its span, and THD, cycles90, cycles_settle, overshoot and noise the worst point. "
        f"THD comes from the two-state equation at one ITUNE point in {SPECTRUM_EVERY} and the last one, "
        "interpolated in log ITUNE between them, and leaves out the output buffer's own distortion. Settling is "
        "counted from the start of the supply ramp. The noise figure is an estimate "
        "from .noise on the opened loop, because ngspice has no periodic noise analysis. Parameter files: "
        + ", ".join(str(path) for path in files) + ".",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="model frequency, phase error, settling, noise and THD against ITUNE")
    parser.add_argument("files", nargs="+", type=Path, help="parameter files, one a corner")
    parser.add_argument("--out", type=Path, required=True, help="folder for sweep.csv and summary.md")
    arguments = parser.parse_args(argv)
    try:
        rows = sweep(arguments.files)
    except (parameters.ParameterError, frequency.ModelError, settling.ModelError, noise.NoiseError,
            extract_loop.ParameterError) as problem:
        print(f"sweep: {problem}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    with open(arguments.out / "sweep.csv", "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.6g}" if isinstance(value, float) else value
                             for name, value in row.items()})
    (arguments.out / "summary.md").write_text(summary(rows, arguments.files))
    print((arguments.out / "summary.md").read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
