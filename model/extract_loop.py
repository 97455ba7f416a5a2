import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sine import spice  # noqa: E402

BENCHES = ROOT / "benches" / "model"

# IBT shares of IBA at which transfer.sp sweeps y, in the order it appends them
SHARES = (0.0, 0.5, 1.0)
SWEEP_POINTS = 33

# the amplitude segments of loop.sp, relative to VDD/18 at V1, and their lengths in segments
SEGMENTS = ((1.0, 2), (0.9, 1), (1.1, 1), (1.4, 1), (1.0, 1), (0.6, 3))

# the segment that steps down from 1.4, where the droop is read
DROOP_SEGMENT = 4

# cycles at the end of each segment that count as settled
SETTLED_CYCLES = 10

# cycles at the start of each segment left out of the fit, while the detector still charges
SKIPPED_CYCLES = 12

# extraction points of make sweep in each range, the loop and core at a few currents and the
# noise at a few more, each interpolated in log ITUNE between them
LOOP_ITUNES = (0.5e-6, 2e-6, 8e-6, 32e-6)
NOISE_ITUNES = (0.5e-6, 1.4e-6, 4e-6, 11.3e-6, 32e-6)

# drawn integrator capacitance in each range, against which the fitted one is checked
INTEGRATOR_F = {1: 9e-12, 0: 12e-12}


class ParameterError(Exception):
    pass


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite")
    return value


def read_columns(path, vectors, rows):
    """Columns of a wrdata file with the given vector count, checked for exactly rows lines."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    data = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * vectors:
            raise ParameterError(f"{path}: line {number} has {len(words)} columns, expected {2 * vectors}")
        try:
            data.append([float(word) for word in words])
        except ValueError:
            raise ParameterError(f"{path}: line {number} is not numeric") from None
    data = np.array(data)
    if rows is not None and len(data) != rows:
        raise ParameterError(f"{path}: {len(data)} lines, expected {rows}")
    if len(data) == 0 or not np.all(np.isfinite(data)):
        raise ParameterError(f"{path}: empty or not finite")
    return data


def _simulate(folder, deck, header, netlist, parameters, names):
    try:
        log = spice.run(folder, deck, spice.deck(BENCHES / deck, header, netlist, parameters))
        return spice.figures(log, names)
    except spice.SpiceError as error:
        raise ParameterError(f"{deck}: {error}") from None


def transfer_point(folder, header, netlist, vdd, itune, range_h):
    names = ["x_v", "vref_v", "ac_f", "yy_re", "yy_im", "zy_re", "zy_im", "yz_re", "yz_im", "zz_re", "zz_im",
             "buffer_gain"]
    found = _simulate(folder, "transfer.sp", header, netlist, {"vdd": vdd, "itune": itune, "range_h": range_h}, names)
    return read_transfer(folder, itune, range_h, found)


def read_transfer(folder, itune, range_h, found):
    omega = 2 * math.pi * found["ac_f"]

    # wrdata columns: sweep, current into y from the fixture, sweep, current into z
    across_z = read_columns(Path(folder) / "transfer_z.txt", 2, SWEEP_POINTS)
    across_y = read_columns(Path(folder) / "transfer_y.txt", 2, SWEEP_POINTS * len(SHARES))
    offsets = across_z[:, 0]
    blocks = across_y.reshape(len(SHARES), SWEEP_POINTS, 4)
    if not all(np.allclose(block[:, 0], offsets, atol=1e-9) for block in blocks):
        raise ParameterError(f"{folder}: the y and z sweeps differ in their offsets")

    # currents that the core itself drives into each node
    return {
        "itune": itune,
        "range_h": range_h,
        "x_v": found["x_v"],
        "vref_v": found["vref_v"],
        "c1": found["yy_im"] / omega,
        "c2": found["zz_im"] / omega,
        "g1": found["yy_re"],
        "g2": found["zz_re"],
        "gm": found["yz_re"],
        "gx": -found["zy_re"],
        "c12": found["yz_im"] / omega,
        "c21": found["zy_im"] / omega,
        "buffer_gain": found["buffer_gain"],
        "offsets": offsets.tolist(),
        "shares": list(SHARES),
        "y_from_y": (-blocks[:, :, 1]).tolist(),
        "z_from_y": (-blocks[len(SHARES) // 2, :, 3]).tolist(),
        "y_from_z": (-across_z[:, 1]).tolist(),
        "z_from_z": (-across_z[:, 3]).tolist(),
    }


def _crossing(t, v, level):
    above = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    if len(above) == 0:
        raise ParameterError("a hold never releases")
    index = above[0]
    return float(t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index]))


def _cycle_means(t, columns, start, stop, period):
    """Mean of each column over every whole cycle from start to stop, with the cycle edges."""
    edges = np.arange(start, stop - 0.5 * period, period)
    means = []
    for begin in edges:
        inside = (t >= begin) & (t < begin + period)
        if np.count_nonzero(inside) < 8:
            raise ParameterError("too few points in a cycle of loop.sp")
        means.append([np.trapezoid(column[inside], t[inside]) / (t[inside][-1] - t[inside][0]) for column in columns])
    return edges, np.array(means)


def loop_point(folder, header, netlist, vdd, itune, range_h):
    names = ["sine_start", "segment_s", "sweep_start", "sweep_stop", "period_s"]
    found = _simulate(folder, "loop.sp", header, netlist, {"vdd": vdd, "itune": itune, "range_h": range_h}, names)
    return read_loop(folder, vdd, itune, range_h, found)


def read_loop(folder, vdd, itune, range_h, found):
    period = found["period_s"]

    # power-up: holds, preset, start offset, clamp taps, side2
    power = read_columns(Path(folder) / "power.txt", 7, None)
    t = power[:, 0]
    release = _crossing(t, power[:, 1], vdd / 2)
    release2 = _crossing(t, power[:, 3], vdd / 2)
    if not release2 > release:
        raise ParameterError("the integrator hold ends before the state hold")
    before = t < release2
    preset = float(power[before, 5][-1])
    during = (t > release - 0.2 * (release2 - release)) & (t < release)
    if not np.any(during):
        raise ParameterError("no samples just before the state hold ends")
    start_offset = float(np.mean(power[during, 7]))
    low_clamp = float(power[-1, 9])
    high_clamp = float(power[-1, 11])

    # Side2 is still settling from the supply ramp under the held integrator capacitor, and the
    # integrator keeps the charge that it has when its hold ends. Its time constant comes from the
    # middle of the integrator hold, against the level that side2 reaches at the end of the run.
    side2 = power[:, 13]
    charge = float(np.interp(release2, t, power[:, 5] - side2))
    span = release2 - release
    window = (t > release + 0.2 * span) & (t < release2 - 0.1 * span)
    excess = side2[window] - side2[-1]
    if np.count_nonzero(window) < 5 or not (np.all(excess > 0) or np.all(excess < 0)):
        raise ParameterError("side2 does not settle from one side during the integrator hold")
    side2_tau = -1 / np.polyfit(t[window], np.log(np.abs(excess)), 1)[0]
    if not 0 < side2_tau < 10 * span:
        raise ParameterError(f"side2 settles with a time constant of {side2_tau * 1e6:.3g} us under the hold")

    # stepped sine: y, x, v1, half the held difference, integrator current, side2, ctrli, ibt, ibl
    steps = read_columns(Path(folder) / "steps.txt", 9, None)
    t = steps[:, 0]
    v1, half, integ, side2 = steps[:, 5], steps[:, 7], steps[:, 9], steps[:, 11]

    # Fit the integrator current of every cycle as a static current for its segment plus the
    # displacement current through the integrator capacitor while side2 moves. The first cycles
    # of a segment are left out, because the static current follows the detector there. With them
    # the fit gave -28 pF at ss_cold and 8 uA.
    boundaries = [found["sine_start"]]
    for _, length in SEGMENTS:
        boundaries.append(boundaries[-1] + length * found["segment_s"])
    rows, currents = [], []
    detector = []
    for index, (start, stop) in enumerate(zip(boundaries[:-1], boundaries[1:])):
        edges, means = _cycle_means(t, [integ, half], start + SKIPPED_CYCLES * period, stop, period)
        side2_edges = np.interp(np.append(edges, edges[-1] + period), t, side2)
        slopes = np.diff(side2_edges) / period
        rows += [(index, slope) for slope in slopes]
        currents += list(means[:, 0])
        window = (t >= stop - SETTLED_CYCLES * period) & (t < stop)
        amplitude = (v1[window].max() - v1[window].min()) / 2
        detector.append((amplitude, float(np.mean(half[window])), float(np.mean(side2[window]))))
    design = np.zeros((len(rows), len(SEGMENTS) + 1))
    for row, (index, slope) in enumerate(rows):
        design[row, index] = 1
        design[row, -1] = slope
    solution = np.linalg.lstsq(design, np.array(currents), rcond=None)[0]
    static, cint = solution[:-1], solution[-1]
    if not 0.5 < cint / INTEGRATOR_F[range_h] < 2:
        raise ParameterError(f"fitted integrator capacitance {cint * 1e12:.3g} pF, drawn "
                             f"{INTEGRATOR_F[range_h] * 1e12:.3g} pF")

    # droop: the held half difference after the step down, 90 % to 10 % of its fall
    fall = (t >= boundaries[DROOP_SEGMENT]) & (t < boundaries[DROOP_SEGMENT + 1])
    first, last = detector[DROOP_SEGMENT - 1][1], detector[DROOP_SEGMENT][1]
    high = first - 0.1 * (first - last)
    low = last + 0.1 * (first - last)
    above = t[fall][half[fall] > high]
    below = t[fall][half[fall] < low]
    if len(above) == 0 or len(below) == 0:
        raise ParameterError("the detector hold does not fall after the step down")
    droop = 0.8 * (first - last) / max(below[0] - above[-1], period)

    # steering: IBT share of the pair against ctrli over the closing ramp, which rises from the low clamp
    # one cycle after its start
    ramp = (t >= found["sweep_start"] + period) & (t <= found["sweep_stop"])
    ctrl = steps[ramp, 13]
    ibt, ibl = steps[ramp, 15], steps[ramp, 17]
    grid = np.linspace(ctrl.min(), ctrl.max(), 25)
    share = np.interp(grid, ctrl, ibt / (ibt + ibl))

    # the first segment carries the detector's first charge, so it serves the fit alone
    detector, static = detector[1:], static[1:]
    order = np.argsort([row[1] for row in detector])
    if not (static[order[0]] < 0 < static[order[-1]]):
        raise ParameterError("the integrator current does not change sign between the smallest and "
                             "the largest amplitude")

    return {
        "itune": itune,
        "range_h": range_h,
        "release_s": release,
        "release2_s": release2,
        "preset_v": preset,
        "charge_v": charge,
        "side2_tau_s": float(side2_tau),
        "start_offset_v": start_offset,
        "low_clamp_v": low_clamp,
        "high_clamp_v": high_clamp,
        "v1_amplitude": [row[0] for row in detector],
        "held": [row[1] for row in detector],
        "side2": [row[2] for row in detector],
        "integrator_a": static.tolist(),
        "integrator_f": float(cint),
        "droop_v_s": float(droop),
        "ctrl": grid.tolist(),
        "ibt_share": share.tolist(),
    }


def noise_point(folder, header, netlist, vdd, itune, range_h):
    found = _simulate(folder, "noise.sp", header, netlist, {"vdd": vdd, "itune": itune, "range_h": range_h},
                      ["noise_f", "noise_y", "noise_z"])
    return {"itune": itune, "range_h": range_h, "frequency": found["noise_f"],
            "current_y": found["noise_y"], "current_z": found["noise_z"]}


def extract(folder, header, netlist, vdd, itunes, loop_itunes=None):
    """Block benches at every (ITUNE, range H) pair of itunes as the sections loop, noise and transfer,
    the loop only at the pairs of loop_itunes when it is given."""
    folder = Path(folder)
    itunes = [(float(itune), int(range_h)) for itune, range_h in itunes]
    loop_itunes = itunes if loop_itunes is None else [(float(itune), int(range_h)) for itune, range_h in loop_itunes]
    parameters = {"loop": {"points": []}, "noise": {"points": []}, "transfer": {"points": []}}
    for itune, range_h in itunes:
        tag = f"{itune * 1e6:g}u_{'h' if range_h else 'l'}"
        sections = [("transfer", transfer_point), ("noise", noise_point)]
        if (itune, range_h) in loop_itunes:
            sections.append(("loop", loop_point))
        for section, point in sections:
            parameters[section]["points"].append(point(folder / f"{section}_{tag}", header, netlist, vdd, itune,
                                                       range_h))
    validate(parameters)
    return parameters


def sweep_sections(folder, header, netlist, vdd):
    """Sections transfer, loop and noise of both ranges for the parameter file of make sweep."""
    folder = Path(folder)
    sections = {}
    for range_h, suffix in ((1, "h"), (0, "l")):
        transfers, loops, noises = [], [], []
        for itune in LOOP_ITUNES:
            tag = f"{itune * 1e6:g}u_{suffix}"
            transfers.append(transfer_point(folder / f"transfer_{tag}", header, netlist, vdd, itune, range_h))
            loops.append(loop_point(folder / f"loop_{tag}", header, netlist, vdd, itune, range_h))
        for itune in NOISE_ITUNES:
            tag = f"{itune * 1e6:g}u_{suffix}"
            noises.append(noise_point(folder / f"noise_{tag}", header, netlist, vdd, itune, range_h))
        sections[f"transfer_{suffix}"] = transfer_section(transfers)
        sections[f"loop_{suffix}"] = loop_section(loops)
        sections[f"noise_{suffix}"] = noise_section(noises)
    return sections


# y_from_y of the transfer points, one field a share
SHARE_FIELDS = ("y_from_y_share_0", "y_from_y_share_half", "y_from_y_share_1")
TRANSFER_SCALARS = ("x_v", "vref_v", "c1", "c2", "c12", "c21", "g1", "g2", "gm", "gx", "buffer_gain")
TRANSFER_CURVES = ("z_from_y", "y_from_z", "z_from_z")
LOOP_SCALARS = ("release_s", "release2_s", "preset_v", "charge_v", "side2_tau_s", "start_offset_v",
                "low_clamp_v", "high_clamp_v", "integrator_f", "droop_v_s")
LOOP_CURVES = ("v1_amplitude", "held", "side2", "integrator_a", "ctrl", "ibt_share")


def _one_range(points):
    points = sorted(points, key=lambda point: point["itune"])
    if len({point["range_h"] for point in points}) != 1:
        raise ParameterError("a section mixes both ranges")
    return points


def transfer_section(points):
    points = _one_range(points)
    first = points[0]
    for point in points:
        if not np.allclose(point["offsets"], first["offsets"], atol=1e-9) or list(point["shares"]) != list(SHARES):
            raise ParameterError("the transfer points differ in their offsets or shares")
    section = {"itune_a": [point["itune"] for point in points], "offsets": list(first["offsets"]),
               "shares": list(SHARES)}
    for name in TRANSFER_SCALARS + TRANSFER_CURVES:
        section[name] = [point[name] for point in points]
    for index, name in enumerate(SHARE_FIELDS):
        section[name] = [list(point["y_from_y"][index]) for point in points]
    return section


def loop_section(points):
    points = _one_range(points)
    section = {"itune_a": [point["itune"] for point in points]}
    for name in LOOP_SCALARS + LOOP_CURVES:
        section[name] = [point[name] for point in points]
    return section


def noise_section(points):
    points = _one_range(points)
    return {"itune_a": [point["itune"] for point in points],
            "frequency_hz": [point["frequency"] for point in points],
            "current_y_a": [point["current_y"] for point in points],
            "current_z_a": [point["current_z"] for point in points]}


def loop_points(values):
    """The transfer and loop sections of a checked parameter file as the point lists of the settling model."""
    found = {"transfer": {"points": []}, "loop": {"points": []}}
    for range_h, suffix in ((1, "h"), (0, "l")):
        transfer, loop = values.get(f"transfer_{suffix}"), values.get(f"loop_{suffix}")
        if transfer is None or loop is None:
            raise ParameterError(f"the parameter file lacks transfer_{suffix} or loop_{suffix}")
        if list(transfer["shares"]) != list(SHARES):
            raise ParameterError(f"transfer_{suffix}.shares is not {list(SHARES)}")
        for index, itune in enumerate(transfer["itune_a"]):
            point = {"itune": itune, "range_h": range_h, "offsets": transfer["offsets"], "shares": list(SHARES),
                     "y_from_y": [transfer[name][index] for name in SHARE_FIELDS]}
            point.update({name: transfer[name][index] for name in TRANSFER_SCALARS + TRANSFER_CURVES})
            found["transfer"]["points"].append(point)
        for index, itune in enumerate(loop["itune_a"]):
            point = {"itune": itune, "range_h": range_h}
            point.update({name: loop[name][index] for name in LOOP_SCALARS + LOOP_CURVES})
            found["loop"]["points"].append(point)
    return found


FIELDS = {
    "transfer": ("itune", "range_h", "x_v", "vref_v", "c1", "c2", "c12", "c21", "g1", "g2", "gm", "gx",
                 "buffer_gain"),
    "noise": ("itune", "range_h", "frequency", "current_y", "current_z"),
    "loop": ("itune", "range_h", "release_s", "release2_s", "preset_v", "charge_v", "side2_tau_s", "start_offset_v",
             "low_clamp_v", "high_clamp_v", "integrator_f", "droop_v_s"),
}
CURVES = {
    "transfer": ("offsets", "shares", "z_from_y", "y_from_z", "z_from_z"),
    "loop": ("v1_amplitude", "held", "side2", "integrator_a", "ctrl", "ibt_share"),
}
POSITIVE = {"transfer": ("c1", "c2", "gm", "gx", "buffer_gain"), "noise": ("frequency", "current_y", "current_z"),
            "loop": ("release_s", "integrator_f", "droop_v_s", "side2_tau_s")}


def validate(parameters):
    """Raises on a missing section, field or point, and on any value that is not finite."""
    if not isinstance(parameters, dict):
        raise ParameterError("parameters are not a table")
    for section, fields in FIELDS.items():
        if section not in parameters or not isinstance(parameters[section], dict):
            raise ParameterError(f"no section {section}")
        points = parameters[section].get("points")
        if not isinstance(points, list) or not points:
            raise ParameterError(f"section {section} has no points")
        for point in points:
            for field in fields:
                if field not in point:
                    raise ParameterError(f"{section} point lacks {field}")
                _finite(f"{section}.{field}", point[field])
            for field in POSITIVE.get(section, ()):
                if not point[field] > 0:
                    raise ParameterError(f"{section}.{field} is not positive")
            if point["range_h"] not in (0, 1):
                raise ParameterError(f"{section}.range_h is {point['range_h']}")
            for field in CURVES.get(section, ()):
                values = np.asarray(point.get(field, []), dtype=float)
                if values.size < 2 or not np.all(np.isfinite(values)):
                    raise ParameterError(f"{section}.{field} is missing or not finite")
            if section == "transfer":
                curve = np.asarray(point.get("y_from_y", []), dtype=float)
                if curve.shape != (len(point["shares"]), len(point["offsets"])) or not np.all(np.isfinite(curve)):
                    raise ParameterError("transfer.y_from_y is missing or not finite")
            if section == "loop" and len(point["held"]) != len(point["integrator_a"]):
                raise ParameterError("loop.held and loop.integrator_a differ in length")
    keys = {section: {(point["itune"], point["range_h"]) for point in parameters[section]["points"]}
            for section in FIELDS}
    if keys["noise"] != keys["transfer"] or not keys["loop"] <= keys["transfer"]:
        raise ParameterError("the sections hold different points")
    return parameters
