"""Phase-noise estimate from the noise currents into the two states.

ngspice has no periodic noise analysis, so this is an estimate from .noise on the opened loop
with both states held at their rest levels. A charge q injected on C1 moves the phase of the
normalised state (v1, k1 v2), which runs on a circle of radius A, by q sin(theta) / (C1 A). White
current noise of density S (A^2/Hz, one-sided) on that node therefore diffuses the phase as

    L(df) = S / (4 C1^2 A^2 (2 pi df)^2)

and the same holds on C2 with the amplitude of v2, A2 = A / k1 and the impulse sensitivity
cos(theta). The two sources are independent and add. For a parallel RLC tank with S = 4kT/R this is
Leeson's (2kT/P)(f0 / (2 Q df))^2 with P = A^2 / (2R) and Q = w0 R C. The densities are read at
f0 only, so the estimate leaves out flicker noise, both where it reaches the states and where it
moves the bias currents and so w0 itself, and it leaves out the amplitude loop, which moves the
amplitude and not the phase. It is a floor, not a bound.
"""

import math

import numpy as np

from model import frequency


class NoiseError(Exception):
    pass


def phase_noise(density, capacitance, amplitude, offset):
    """Single-sideband phase noise in 1/Hz from white current noise density (A/sqrt(Hz)) on one node."""
    return density ** 2 / (4 * capacitance ** 2 * amplitude ** 2 * (2 * math.pi * offset) ** 2)


def densities(parameters, itune, range_h):
    """Noise current densities into Y and Z at ITUNE, interpolated in log ITUNE, never extrapolated."""
    name = "noise_h" if range_h else "noise_l"
    if name not in parameters:
        raise NoiseError(f"no {name} section")
    section = parameters[name]
    grid = np.asarray(section["itune_a"], dtype=float)
    if not grid[0] * (1 - 1e-6) <= itune <= grid[-1] * (1 + 1e-6):
        raise NoiseError(f"ITUNE {itune * 1e6:.4g} uA lies outside the noise bench's points")
    if len(grid) == 1:
        return section["current_y_a"][0], section["current_z_a"][0]
    where = math.log(itune)
    return tuple(float(np.exp(np.interp(where, np.log(grid), np.log(section[field]))))
                 for field in ("current_y_a", "current_z_a"))


def dbc_hz(parameters, itune, range_h, offset=10e3):
    """Estimated phase noise at offset from the carrier, in dBc/Hz, with Y at the loop's VDD/18."""
    current_y, current_z = densities(parameters, itune, range_h)
    amplitude_y = parameters["vdd"] / 18
    w, _, amplitude_z = frequency.settled(parameters, itune, range_h, amplitude_y)
    at = frequency.core(parameters, frequency.core_itune(parameters, itune), w)
    caps = frequency.bank(parameters, range_h, w)
    total = (phase_noise(current_y, caps["c1"] + at["cy_f"], amplitude_y, offset)
             + phase_noise(current_z, caps["c2"] + at["cz_f"], amplitude_z, offset))
    return 10 * math.log10(total)
