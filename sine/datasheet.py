import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sine import measure  # noqa: E402

RUN = re.compile(r"^(?P<corner>tt|ss_cold|ss_hot|ff_cold|ff_hot)_.*?itune_(?P<itune>[0-9.e+-]+?)_.*?range_h_(?P<range_h>[01])(\.0)?$")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)
CORNERS = ("ss_cold", "tt", "ff_hot")
COLOURS = {"ss_cold": "tab:blue", "tt": "tab:green", "ff_hot": "tab:red"}
RANGES = {0: "range L", 1: "range H"}


class DatasheetError(Exception):
    pass


def _figures(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return {name: float(value) for name, value in FIGURE.findall(path.read_text(errors="replace"))}


def grid_points(folder):
    """Transistor points of the osc grid: corner, range, ITUNE, the osc figures, and the record."""
    runs = Path(folder) / "spec" / "osc"
    if not runs.is_dir():
        raise DatasheetError(f"{runs}: no such folder")
    points = []
    for run in sorted(runs.iterdir()):
        found = RUN.match(run.name)
        if not found:
            continue
        figures = _figures(run / "post.log")
        figures.update(_figures(run / "run.log"))
        for name in ("f_khz", "v1_mv", "idd_ua"):
            if name not in figures:
                raise DatasheetError(f"{run}: {name} not printed")
        t, v1, v2, _, _ = measure.load_wrdata(run / "osc.txt", 4)
        figures["thd_pct"] = measure.thd(t, v1)
        figures.update(measure.quadrature(t, v1, v2))
        figures["phase_fund_signed_deg"] = figures["phase_fund_deg"] - 90
        points.append({"corner": found["corner"], "range_h": int(found["range_h"]),
                       "itune": float(found["itune"]), "figures": figures, "record": run / "osc.txt"})
    if not points:
        raise DatasheetError(f"{runs}: no runs")
    return points


def sweep_rows(path):
    """The model's sweep: one row a corner, range and ITUNE."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    needed = {"corner", "range", "itune_ua", "f_khz", "phase_err_deg", "thd_pct"}
    if not rows or not needed <= set(rows[0]):
        raise DatasheetError(f"{path}: columns {sorted(needed)} needed")
    for row in rows:
        for key in needed - {"corner", "range"}:
            row[key] = float(row[key])
        if row["range"] not in ("H", "L"):
            raise DatasheetError(f"{path}: range {row['range']} is neither H nor L")
        row["range_h"] = int(row["range"] == "H")
        row["itune"] = row["itune_ua"] * 1e-6
    return rows


def _model(rows, corner, range_h, key):
    chosen = sorted((row["itune"], row["f_khz"], row[key]) for row in rows
                    if row["corner"] == corner and row["range_h"] == range_h)
    if not chosen:
        raise DatasheetError(f"no model sweep at {corner}, {RANGES[range_h]}")
    return np.array(chosen).T


def _transistor(points, corner, range_h, key):
    chosen = sorted((point["itune"], point["figures"]["f_khz"], point["figures"][key]) for point in points
                    if point["corner"] == corner and point["range_h"] == range_h)
    if not chosen:
        raise DatasheetError(f"no transistor run at {corner}, {RANGES[range_h]}")
    return np.array(chosen).T


def frequency_plot(points, rows, image):
    figure, axes = plt.subplots(figsize=(6.5, 4.5))
    for corner in CORNERS:
        for range_h, style in ((1, "-"), (0, "--")):
            itune, rate, _ = _model(rows, corner, range_h, "f_khz")
            axes.plot(itune * 1e6, rate, style, color=COLOURS[corner], linewidth=1,
                      label=f"model, {corner}" if range_h else None)
            itune, rate, _ = _transistor(points, corner, range_h, "f_khz")
            axes.plot(itune * 1e6, rate, "o", color=COLOURS[corner], markersize=4,
                      label=f"transistors, {corner}" if range_h else None)
    for edge in (50, 200, 800):
        axes.axhline(edge, color="grey", linewidth=0.5)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("ITUNE (uA)")
    axes.set_ylabel("frequency (kHz)")
    axes.set_title("frequency against ITUNE, range H solid, range L dashed")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(image, dpi=80)
    plt.close(figure)


def against_frequency_plot(points, rows, key, label, limits, image, transistor_key=None):
    figure, panels = plt.subplots(1, 2, figsize=(8, 3.8), sharey=True)
    for axes, range_h in zip(panels, (0, 1)):
        for corner in CORNERS:
            _, rate, value = _model(rows, corner, range_h, key)
            axes.plot(rate, value, "-", color=COLOURS[corner], linewidth=1, label=f"model, {corner}")
            _, rate, value = _transistor(points, corner, range_h, transistor_key or key)
            axes.plot(rate, value, "o", color=COLOURS[corner], markersize=4, label=f"transistors, {corner}")
        for limit in limits:
            axes.axhline(limit, color="grey", linewidth=0.8)
        axes.set_xscale("log")
        axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axes.set_xlabel("frequency (kHz)")
        axes.set_title(RANGES[range_h])
    panels[0].set_ylabel(label)
    panels[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(image, dpi=80)
    plt.close(figure)


def supply_plot(points, image):
    figure, axes = plt.subplots(figsize=(6.5, 4))
    for corner in CORNERS:
        for range_h, style in ((1, "o-"), (0, "s--")):
            itune, _, current = _transistor(points, corner, range_h, "idd_ua")
            axes.plot(itune * 1e6, current, style, color=COLOURS[corner], markersize=4,
                      label=f"{corner}, {RANGES[range_h]}")
    axes.set_xscale("log")
    axes.set_xlabel("ITUNE (uA)")
    axes.set_ylabel("supply current (uA)")
    axes.set_title("supply current against ITUNE, IREF 10 uA")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(image, dpi=80)
    plt.close(figure)


def startup_plot(point, model_envelope, image):
    t, v1, _, vdd, _ = measure.load_wrdata(point["record"], 4)
    sizes, middles = measure.envelope(t, v1)
    start = t[np.argmax(vdd >= 0.01 * vdd[-1])]
    rate = point["figures"]["f_khz"] * 1e3
    figure, axes = plt.subplots(figsize=(6.5, 3.8))
    axes.plot((middles - start) * rate, sizes * 1e3, ".", markersize=3, label="transistors, per cycle")
    if model_envelope is not None:
        cycles, amplitude = model_envelope
        axes.plot(cycles, np.asarray(amplitude) * 1e3, "-", linewidth=1, label="model, envelope equation")
    axes.set_xlabel("cycles from the start of the supply ramp")
    axes.set_ylabel("V1 amplitude (mV)")
    axes.set_title(f"start-up, {point['corner']}, ITUNE {point['itune'] * 1e6:g} uA, {RANGES[point['range_h']]}")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(image, dpi=80)
    plt.close(figure)


def spectrum_plot(point, image):
    t, v1, _, _, _ = measure.load_wrdata(point["record"], 4)
    sizes = measure.harmonic_sizes(t, v1)
    orders = np.arange(1, len(sizes))
    levels = 20 * np.log10(np.maximum(sizes[1:] / 100, 1e-7))
    figure, axes = plt.subplots(figsize=(6.5, 3.6))
    axes.bar(orders, levels - levels.min() + 5, bottom=levels.min() - 5, width=0.5)
    axes.set_xticks(orders)
    axes.set_xlabel("harmonic")
    axes.set_ylabel("level (dBc)")
    axes.set_title(f"V1 spectrum, {point['corner']}, ITUNE {point['itune'] * 1e6:g} uA, "
                   f"{RANGES[point['range_h']]}, {point['figures']['f_khz']:.0f} kHz, THD {measure.thd(t, v1):.2f} %")
    figure.tight_layout()
    figure.savefig(image, dpi=80)
    plt.close(figure)


def limits(configuration):
    """Every row of the configuration and its included limits, in file order."""
    import tomllib

    path = Path(configuration)
    text = tomllib.loads(path.read_text())
    rows = []
    if "include" in text:
        rows += limits(path.parent.parent / text["include"]) if not (path.parent / text["include"]).is_file() \
            else limits(path.parent / text["include"])
    return rows + text.get("spec", [])


def _limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def _source(row):
    if row["figure"].startswith("model."):
        return "model against extracted"
    if row["figure"].startswith("vcm."):
        return "schematic"
    return "extracted"


def _condition(row):
    words = []
    at = row.get("at", {})
    if "itune" in at:
        words.append(f"ITUNE {at['itune'] * 1e6:g} uA")
    if "f_target" in at:
        words.append(f"{at['f_target'] / 1e3:g} kHz")
    if "range_h" in at:
        words.append("range H" if at["range_h"] else "range L")
    if row.get("corners") == ["tt"]:
        words.append("tt only")
    if row.get("samples"):
        words.append(f"{row['samples']} seeds")
    if row.get("stretch"):
        words.append("stretch")
    return ", ".join(words)


def characteristics(configuration, values):
    """Markdown table of every row: least, typical (tt, no seed), greatest, limit, source."""
    with open(values, newline="") as handle:
        found = list(csv.DictReader(handle))
    lines = ["| Row | Condition | Min | Typ | Max | Limit | Source |", "|---|---|---|---|---|---|---|"]
    for row in limits(configuration):
        figures = [entry for entry in found if entry["row"] == row["name"] and entry["value"] != ""]
        condition = _condition(row)
        if not figures:
            lines.append(f"| {row['name']} | {condition} | | | | {_limit(row)} | not measured |")
            continue
        numbers = [float(entry["value"]) for entry in figures]
        # typical is the tt run, or the median of the tt seeds where the row samples
        typical = [float(entry["value"]) for entry in figures
                   if entry["where"].startswith("tt") and "sample" not in entry["where"]]
        if not typical:
            typical = [float(np.median([float(entry["value"]) for entry in figures
                                        if entry["where"].startswith("tt")]))]
        typical_text = f"{typical[0]:.4g}"
        lines.append(f"| {row['name']} | {condition} | {min(numbers):.4g} | {typical_text} | "
                     f"{max(numbers):.4g} | {_limit(row)} | {_source(row)} |")
    return "\n".join(lines)


def _model_envelope(parameters, point):
    """The settling model's per-cycle envelope beside a transistor start-up, counted at the model's w0."""
    from model import extract_loop, frequency, settling
    from model import parameters as parameter_file

    values = parameter_file.read(parameters)
    angular, _, _ = frequency.settled(values, point["itune"], point["range_h"], values["vdd"] / 18)
    amplitudes = settling.envelope(extract_loop.loop_points(values), point["itune"], point["range_h"], 200,
                                   angular=angular)
    return np.arange(1, len(amplitudes) + 1) - 0.5, amplitudes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sine.datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="electrical characteristics from a sign-off run's values")
    table.add_argument("configuration")
    table.add_argument("values")
    plots = commands.add_parser("plots", help="the datasheet's plots")
    plots.add_argument("--grid", required=True, help="signoff sim output of the osc grid")
    plots.add_argument("--sweep", required=True, help="the model sweep's sweep.csv")
    plots.add_argument("--parameters", required=True, help="the model's parameter file at tt")
    plots.add_argument("--out", required=True, type=Path)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "table":
            print(characteristics(arguments.configuration, arguments.values))
            return 0
        points = grid_points(arguments.grid)
        rows = sweep_rows(arguments.sweep)
        arguments.out.mkdir(parents=True, exist_ok=True)
        frequency_plot(points, rows, arguments.out / "frequency.png")
        against_frequency_plot(points, rows, "thd_pct", "THD of V1 (%)", (1.5,), arguments.out / "thd.png")
        against_frequency_plot(points, rows, "phase_err_deg", "lead of V1 over V2 less 90 deg", (-2, 2),
                               arguments.out / "phase.png", "phase_fund_signed_deg")
        supply_plot(points, arguments.out / "supply.png")
        typical = next(point for point in points
                       if point["corner"] == "tt" and point["range_h"] == 1 and abs(point["itune"] / 8e-6 - 1) < 1e-6)
        startup_plot(typical, _model_envelope(arguments.parameters, typical), arguments.out / "startup.png")
        spectrum_plot(typical, arguments.out / "spectrum.png")
    except (DatasheetError, measure.MeasureError, StopIteration) as error:
        print(f"sine.datasheet: {error or 'no tt run at ITUNE 8 uA in range H'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
