"""Amplitude-loop settling from the envelope equation.

With v1 = A cos(w0 t) on C1 and v2 = (A / k1) sin(w0 t) on C2, the two-integrator loop

    C1 dv1/dt = -gm v2 + i_y(v1)
    C2 dv2/dt = v1 / Rx - g2 v2

averaged over one cycle gives

    dA/dt = A (G(A) / C1 - g2 / C2) / 2

where G(A) = (1 / (pi A)) * integral over one cycle of i_y(A cos t) cos t dt is the describing-function
conductance that the core drives into Y (amplitude pair less loss pair less the node losses).
The steering share of IBT sets G, the integrator sets the share, and the peak detector feeds the
integrator. The equation holds while the growth per cycle is small against one.

The small lags of the conveyor's copy and the OTA (the quadrature parts of gm and 1/Rx) add a growth of
the same size as the node losses, so the rate at an even split and small amplitude is taken from the
eigenvalue of the measured two-port, and G(A) adds only its change from there.

The detector droops at the one rate that the loop bench reads after a step down. The idle monitors'
larger droop, which starts when V1 has not reached a hold for 20 to 50 cycles, is left out, so the
model is slow where the envelope falls for long after the release (range L at low ITUNE).
"""

import math

import numpy as np

# time steps a cycle for the envelope
STEPS = 16

# cycles that set the final amplitude
FINAL_CYCLES = 20

# amplitude taken as small signal
SMALL = 1e-3


class ModelError(Exception):
    pass


def _select(section, itune, range_h):
    """The section's point at itune in the range, interpolated in log ITUNE between its neighbours."""
    points = sorted((point for point in section["points"] if int(point["range_h"]) == int(range_h)),
                    key=lambda point: point["itune"])
    if not points:
        raise ModelError(f"no point in range {'H' if range_h else 'L'}")
    for point in points:
        if abs(point["itune"] / itune - 1) < 1e-6:
            return point
    if itune <= points[0]["itune"]:
        return points[0]
    if itune >= points[-1]["itune"]:
        return points[-1]
    above = next(index for index, point in enumerate(points) if point["itune"] > itune)
    low, high = points[above - 1], points[above]
    share = math.log(itune / low["itune"]) / math.log(high["itune"] / low["itune"])
    mixed = {}
    for key, value in low.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            mixed[key] = (1 - share) * value + share * high[key]
        else:
            mixed[key] = ((1 - share) * np.asarray(value, dtype=float) + share * np.asarray(high[key], dtype=float)).tolist()
    mixed["itune"] = itune
    return mixed


def angular_frequency(parameters, itune, range_h):
    """Ideal w0 = sqrt(gm / (Rx C1 C2)) from the small-signal core."""
    core = _select(parameters["transfer"], itune, range_h)
    return math.sqrt(core["gm"] * core["gx"] / (core["c1"] * core["c2"]))


def describing_conductance(offsets, current, amplitude, angles=64):
    """Fundamental of current(amplitude cos t) in phase with the drive, over the amplitude."""
    theta = 2 * np.pi * (np.arange(angles) + 0.5) / angles
    drive = amplitude * np.cos(theta)
    if amplitude > max(abs(offsets[0]), abs(offsets[-1])):
        raise ModelError(f"amplitude {amplitude * 1e3:.3g} mV beyond the swept {offsets[-1] * 1e3:.3g} mV")
    return float(2 * np.mean(np.interp(drive, offsets, current) * np.cos(theta)) / amplitude)


def net_conductance(core, amplitude, share):
    """G(A) at Y for an IBT share of IBA, from the swept curves, with the ac node loss in place of the dc one."""
    offsets = np.asarray(core["offsets"])
    curves = np.asarray(core["y_from_y"])
    shares = np.asarray(core["shares"])
    share = min(max(share, shares[0]), shares[-1])
    above = min(max(int(np.searchsorted(shares, share)), 1), len(shares) - 1)
    weight = (share - shares[above - 1]) / (shares[above] - shares[above - 1])
    curve = (1 - weight) * curves[above - 1] + weight * curves[above]

    # the dc slope misses the node's ac loss, so the curve is moved by the difference at an even split
    middle = curves[len(shares) // 2]
    near = np.abs(offsets) < 0.021
    dc_slope = np.polyfit(offsets[near], middle[near], 1)[0]
    return describing_conductance(offsets, curve, amplitude) - (core["g1"] + dc_slope)


def small_signal_rate(core):
    """Real part of the natural frequency of (G + s C) v = 0 for the two-port measured at an even split."""
    conductance = np.array([[core["g1"], core["gm"]], [-core["gx"], core["g2"]]])
    capacitance = np.array([[core["c1"], core["c12"]], [core["c21"], core["c2"]]])
    roots = np.linalg.eigvals(-np.linalg.solve(capacitance, conductance))
    if np.all(np.abs(roots.imag) == 0):
        raise ModelError("the measured two-port does not oscillate")
    return float(roots.real.max())


def growth_rate(core, amplitude, share, base=None):
    """dA/dt over A, the envelope equation's right-hand side; base is the rate at an even split and
    small amplitude, computed when not given."""
    if base is None:
        base = small_signal_rate(core) - 0.5 * net_conductance(core, SMALL, 0.5) / core["c1"]
    return base + 0.5 * net_conductance(core, amplitude, share) / core["c1"]


def _interp_clamped(x, xs, ys):
    order = np.argsort(xs)
    return float(np.interp(x, np.asarray(xs)[order], np.asarray(ys)[order]))


def rising(values):
    """Least-squares non-decreasing sequence (pool adjacent violators)."""
    blocks = []
    for value in values:
        blocks.append([float(value), 1])
        while len(blocks) > 1 and blocks[-2][0] > blocks[-1][0]:
            value, count = blocks.pop()
            blocks[-1] = [(blocks[-1][0] * blocks[-1][1] + value * count) / (blocks[-1][1] + count),
                          blocks[-1][1] + count]
    return np.concatenate([[value] * count for value, count in blocks])


def integrator_table(loop):
    """Held half difference and static integrator current, sorted, with the current made to rise.

    The static currents near balance are a few hundred picoamps read beside a displacement current
    ten times larger, so a reading that falls against its neighbours is pooled with them.
    """
    held_points = np.asarray(loop["held"])
    order = np.argsort(held_points)
    return held_points[order], rising(np.asarray(loop["integrator_a"])[order])


def _integrator_current(table, held):
    """Static integrator current against the held half difference, linear beyond the top point."""
    held_points, current = table
    if held > held_points[-1]:
        slope = (current[-1] - current[-2]) / (held_points[-1] - held_points[-2])
        return float(current[-1] + slope * (held - held_points[-1]))
    return float(np.interp(held, held_points, current))


def lines(loop):
    """Straight-line fits of the held half difference against the V1 amplitude (the detector) and of
    side2 against the held half difference, which also serve below the loop bench's smallest amplitude."""
    return np.polyfit(loop["v1_amplitude"], loop["held"], 1), np.polyfit(loop["held"], loop["side2"], 1)


def simulate(parameters, itune, range_h, cycles, angular=None):
    """Envelope, detector, share and time at every step from the start of the supply ramp, with the
    cycles counted at angular, or at the small-signal core's w0 when it is not given."""
    core = _select(parameters["transfer"], itune, range_h)
    loop = _select(parameters["loop"], itune, range_h)
    angular = angular_frequency(parameters, itune, range_h) if angular is None else angular
    period = 2 * math.pi / angular
    step = period / STEPS
    count = int(math.ceil(cycles * STEPS))
    base = small_signal_rate(core) - 0.5 * net_conductance(core, SMALL, 0.5) / core["c1"]
    detector, proportional = lines(loop)
    table = integrator_table(loop)

    # states held until the first release, then the envelope runs with the integrator held at its preset
    amplitude = 0.0
    held = 0.0
    excursion = 0.0
    charge = None
    times, amplitudes, shares = [], [], []
    for index in range(count):
        t = index * step
        if t >= loop["release_s"]:
            if amplitude == 0.0:
                amplitude = abs(loop["start_offset_v"])

            # peak detector: the charger follows a rise within the step, the droop limits a fall
            target = max(np.polyval(detector, core["buffer_gain"] * amplitude), 0.0)
            held = target if target > held else max(target, held - loop["droop_v_s"] * step)

            # integrator: preset while held, then charge plus the proportional step on side2
            # Under the hold, side2 settles against the held capacitor, so it follows the detector
            # only with its time constant there, as an excursion from its power-up course. The
            # integrator keeps the power-up run's charge less that excursion. Once released, side2
            # follows the detector within a cycle.
            side2 = np.polyval(proportional, held)
            if t < loop["release2_s"]:
                excursion += (proportional[0] * held - excursion) * (1 - math.exp(-step / loop["side2_tau_s"]))
                control = loop["preset_v"]
                charge = loop["charge_v"] - excursion
            else:
                charge += _integrator_current(table, held) / loop["integrator_f"] * step
                control = charge + side2
            if control < loop["low_clamp_v"] or control > loop["high_clamp_v"]:
                control = min(max(control, loop["low_clamp_v"]), loop["high_clamp_v"])
                charge = control - side2

            share = _interp_clamped(control, loop["ctrl"], loop["ibt_share"])
            amplitude *= math.exp(growth_rate(core, amplitude, share, base) * step)
        else:
            share = float("nan")
        times.append(t)
        amplitudes.append(core["buffer_gain"] * amplitude)
        shares.append(share)
    return np.array(times), np.array(amplitudes), np.array(shares), period


def envelope(parameters, itune, range_h, cycles, angular=None):
    """Per-cycle amplitude of V1 from the start of the supply ramp, one value for each whole cycle."""
    _, amplitudes, _, _ = simulate(parameters, itune, range_h, cycles, angular)
    whole = len(amplitudes) // STEPS
    return amplitudes[:whole * STEPS].reshape(whole, STEPS).max(axis=1)


def figures(parameters, itune, range_h, cycles=300, angular=None):
    """cycles90, overshoot and cycles_settle of the model's envelope, counted as the osc bench counts them."""
    per_cycle = envelope(parameters, itune, range_h, cycles, angular)
    final = float(np.mean(per_cycle[-FINAL_CYCLES:]))
    if not final > 0:
        raise ModelError("the envelope never grows")
    if abs(per_cycle[-1] / final - 1) > 0.01:
        raise ModelError(f"the envelope has not settled after {cycles} cycles")
    middles = np.arange(len(per_cycle)) + 0.5
    reached = np.flatnonzero(per_cycle >= 0.9 * final)
    index = reached[0]
    if index == 0:
        first = middles[0]
    else:
        share = (0.9 * final - per_cycle[index - 1]) / (per_cycle[index] - per_cycle[index - 1])
        first = middles[index - 1] + share
    outside = np.flatnonzero(np.abs(per_cycle / final - 1) > 0.1)
    settle = float(middles[outside[-1]] + 1) if len(outside) else float(middles[0])
    return {"cycles90": float(first), "overshoot": float(per_cycle.max() / final), "cycles_settle": settle,
            "final_v": final}


def balance_amplitude(parameters, itune, range_h):
    """Amplitude at Y where the integrator current is zero, through the detector line and the buffer."""
    core = _select(parameters["transfer"], itune, range_h)
    loop = _select(parameters["loop"], itune, range_h)
    held, current = integrator_table(loop)
    crossing = np.flatnonzero((current[:-1] <= 0) & (current[1:] > 0))
    if len(crossing) == 0:
        raise ModelError("the integrator current never changes sign")
    index = crossing[-1]
    balance = held[index] - current[index] * (held[index + 1] - held[index]) / (current[index + 1] - current[index])
    slope, offset = np.polyfit(loop["v1_amplitude"], loop["held"], 1)
    return float((balance - offset) / slope / core["buffer_gain"])
