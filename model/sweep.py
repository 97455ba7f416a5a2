import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import frequency, parameters, quadrature  # noqa: E402

ITUNE_MIN = 0.5e-6
ITUNE_MAX = 32e-6
POINTS = 33
BANDS = {1: (200e3, 800e3), 0: (50e3, 200e3)}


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


# further effects add their own columns here, each a function of (values, itune, range_h)
COLUMNS = [point]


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


def summary(rows, files):
    lines = [
        "| Corner | Range | f at 0.5 uA (kHz) | f at 32 uA (kHz) | Band covered | Phase error (deg) | V1/V2 |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in dict.fromkeys(row["corner"] for row in rows):
        for name, range_h in (("H", 1), ("L", 0)):
            chosen = [row for row in rows if row["corner"] == corner and row["range"] == name]
            low, high = chosen[0]["f_khz"], chosen[-1]["f_khz"]
            band = BANDS[range_h]
            covered = "yes" if low * 1e3 <= band[0] and high * 1e3 >= band[1] else "no"
            inside = [row for row in chosen if band[0] <= row["f_khz"] * 1e3 <= band[1]] or chosen
            phases = [row["phase_err_deg"] for row in inside]
            ratios = [row["ratio"] for row in inside]
            lines.append(f"| {corner} | {name} | {low:.4g} | {high:.4g} | {covered} | "
                         f"{min(phases):.3g} to {max(phases):.3g} | {min(ratios):.3g} to {max(ratios):.3g} |")
    lines += ["", "Phase error and ratio are taken over the points inside each band. Parameter files: "
              + ", ".join(str(path) for path in files) + "."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="model frequency, phase error and ratio against ITUNE")
    parser.add_argument("files", nargs="+", type=Path, help="parameter files, one a corner")
    parser.add_argument("--out", type=Path, required=True, help="folder for sweep.csv and summary.md")
    arguments = parser.parse_args(argv)
    try:
        rows = sweep(arguments.files)
    except (parameters.ParameterError, frequency.ModelError) as problem:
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
