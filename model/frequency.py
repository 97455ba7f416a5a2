import math

import numpy as np
from scipy.optimize import brentq


MARGIN = 0.03


class ModelError(Exception):
    pass


def ideal_w0(gm, rx, c1, c2):
    return math.sqrt(gm / (rx * c1 * c2))


def _between(grid, value, name):
    """value held to the grid, which it may pass by the bias mirror's error and no more."""
    grid = np.asarray(grid, dtype=float)
    if not grid[0] * (1 - MARGIN) <= value <= grid[-1] * (1 + MARGIN):
        raise ModelError(f"{name} {value:.4g} lies outside the benches' {grid[0]:.4g} to {grid[-1]:.4g}")
    return min(max(value, grid[0]), grid[-1])


def _log_interp(x, grid, values):
    return np.interp(math.log(x), np.log(np.asarray(grid, dtype=float)), np.asarray(values, dtype=float))


def core_itune(parameters, itune):
    """The core bench's itune that biases the conveyor as the bias block biases it at ITUNE."""
    bias = parameters["bias"]
    ia_ratio = _log_interp(_between(bias["itune_a"], itune, "ITUNE"), bias["itune_a"], bias["ia_ratio"])
    return 4 * ia_ratio * itune


def core(parameters, itune, w):
    """Core terminal parameters at a core itune and angular frequency.

    Between its measured frequencies a parameter is interpolated in log f and held beyond them,
    and between grid points in log itune.
    """
    section = parameters["core"]
    grid = section["itune_a"]
    itune = _between(grid, itune, "core itune")
    frequency = w / (2 * math.pi)
    names = ["gy_s", "cy_f", "gz_s", "cz_f", "rx_ohm", "rx_lag_s", "gm_s", "gm_lag_s"]
    at_points = {name: [] for name in names}
    for index in range(len(grid)):
        frequencies = section["frequency_hz"][index]
        for name in names:
            values = section[name][index]
            if name in ("rx_ohm", "gm_s"):
                at_points[name].append(math.log(_log_interp(frequency, frequencies, values)))
            else:
                at_points[name].append(_log_interp(frequency, frequencies, values))
    found = {name: float(_log_interp(itune, grid, values)) for name, values in at_points.items()}
    found["rx_ohm"] = math.exp(found["rx_ohm"])
    found["gm_s"] = math.exp(found["gm_s"])
    return found


def swing_factors(parameters, itune, amplitude_y, amplitude_z):
    """Large-signal 1/Rx and gm over their small-signal values, at the Y and Z amplitudes."""
    section = parameters["swing"]
    grid = section["itune_a"]
    itune = _between(grid, itune, "swing itune")
    sizes = np.asarray(section["amplitude_v"], dtype=float)

    def factor(rows, size, inverse):
        if size is None:
            return 1.0
        if not 0 <= size <= sizes[-1] * 1.1:
            raise ModelError(f"amplitude {size * 1e3:.4g} mV lies beyond the swing bench's {sizes[-1] * 1e3:.4g} mV")

        # below the smallest step the block is taken as linear
        ratios = [np.interp(max(size, sizes[0]), sizes, np.asarray(row) / row[0]) for row in rows]
        ratio = _log_interp(itune, grid, ratios)
        return 1 / ratio if inverse else ratio

    return factor(section["rx_ohm"], amplitude_y, True), factor(section["gm_s"], amplitude_z, False)


def bank(parameters, range_h, w):
    """C1 and C2 with their switches, as capacitance and loss at one angular frequency."""
    section = parameters["bank"]
    frequency = _between(section["frequency_hz"], w / (2 * math.pi), "frequency")
    suffix = "h" if range_h else "l"
    return {name: float(_log_interp(frequency, section["frequency_hz"], section[f"{name}_{suffix}_{unit}"]))
            for name, unit in (("c1", "f"), ("g1", "s"), ("c2", "f"), ("g2", "s"))}


def loop(parameters, itune, range_h, w, amplitude_y=None, amplitude_z=None):
    """Node admittances of Y and Z and the two transfers of the loop at ITUNE and w.

    The node equations are (Yy + g) v1 + y12 v2 = 0 and y21 v1 + Yz v2 = 0, where g is the
    conductance that the amplitude loop adds at Y.
    """
    at = core(parameters, core_itune(parameters, itune), w)
    caps = bank(parameters, range_h, w)
    rx_factor, gm_factor = swing_factors(parameters, core_itune(parameters, itune), amplitude_y, amplitude_z)
    yy = caps["g1"] + at["gy_s"] + 1j * w * (caps["c1"] + at["cy_f"])
    yz = caps["g2"] + at["gz_s"] + 1j * w * (caps["c2"] + at["cz_f"])
    y21 = -rx_factor / at["rx_ohm"] * np.exp(-1j * w * at["rx_lag_s"])
    y12 = gm_factor * at["gm_s"] * np.exp(-1j * w * at["gm_lag_s"])
    return yy, yz, y12, y21


def loop_conductance(parameters, itune, range_h, w, amplitude_y=None, amplitude_z=None):
    """The g that makes the determinant (Yy + g) Yz - y12 y21 vanish at w; real only at w0."""
    yy, yz, y12, y21 = loop(parameters, itune, range_h, w, amplitude_y, amplitude_z)
    return y12 * y21 / yz - yy


def w0(parameters, itune, range_h, amplitude_y=None, amplitude_z=None):
    """Angular frequency of the settled oscillation and the conductance that the amplitude loop adds at Y.

    The amplitude loop moves the real conductance at Y until a root pair of the characteristic
    equation sits on the jw axis. So w0 is where the g that closes the determinant is real, and
    the real part of g is what the loop supplies. Without amplitudes the small-signal values hold.
    """
    at = core(parameters, core_itune(parameters, itune), 1e6)
    caps = bank(parameters, range_h, 2 * math.pi * 2e5)
    guess = ideal_w0(at["gm_s"], at["rx_ohm"], caps["c1"], caps["c2"])

    def imaginary(w):
        return loop_conductance(parameters, itune, range_h, w, amplitude_y, amplitude_z).imag

    low, high = guess / 2, guess * 2
    if not imaginary(low) > 0 > imaginary(high):
        raise ModelError(f"no oscillation between {low / 2 / math.pi:.4g} and {high / 2 / math.pi:.4g} Hz")
    w = brentq(imaginary, low, high, xtol=1e-9 * guess)
    return w, loop_conductance(parameters, itune, range_h, w, amplitude_y, amplitude_z).real


def settled(parameters, itune, range_h, amplitude_y):
    """w0 and the Z amplitude at a Y amplitude, with Z following from the Z node equation."""
    amplitude_z = None
    for _ in range(4):
        w, _ = w0(parameters, itune, range_h, amplitude_y, amplitude_z)
        _, yz, _, y21 = loop(parameters, itune, range_h, w, amplitude_y, amplitude_z)
        amplitude_z = amplitude_y * abs(y21 / yz)
    w, g = w0(parameters, itune, range_h, amplitude_y, amplitude_z)
    return w, g, amplitude_z


def itune_for(parameters, frequency, range_h, amplitude_y):
    """ITUNE at which the model oscillates at frequency, within the benches' grid."""
    grid = parameters["bias"]["itune_a"]

    def error(log_itune):
        w, _, _ = settled(parameters, math.exp(log_itune), range_h, amplitude_y)
        return math.log(w / (2 * math.pi * frequency))

    low, high = math.log(grid[0]), math.log(grid[-1])
    if not error(low) < 0 < error(high):
        raise ModelError(f"{frequency / 1e3:.4g} kHz lies outside the tuning range of the model")
    return math.exp(brentq(error, low, high, xtol=1e-6))
