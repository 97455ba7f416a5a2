"""Phase-noise estimate from the noise currents into the two states.

ngspice has no periodic noise analysis, so this is an estimate from .noise on the opened loop
with both states held at their rest levels. A charge q injected on C1 moves the phase of the
normalised state (v1, k1 v2), which runs on a circle of radius A, by q sin(theta) / (C1 A). White
current noise of density S (A^2/Hz, one-sided) on that node therefore diffuses the phase as

    L(df) = S / (4 C1^2 A^2 (2 pi df)^2)

and the same holds on C2 with the amplitude of v2, A2 = A / k1 and the impulse sensitivity
cos(theta). The two sources are independent and add. For a parallel RLC tank with S = 4kT/R this is
Leeson's (2kT/P)(f0 / (2 Q df))^2 with P = A^2 / (2R) and Q = w0 R C. Flicker noise would reach
the carrier only through the sensitivity's average, which is zero for a symmetric sine, so it
is left out, as is the amplitude loop, which moves the amplitude and not the phase.
"""

import math

from model import settling


def phase_noise(density, capacitance, amplitude, offset):
    """Single-sideband phase noise in 1/Hz from white current noise density (A/sqrt(Hz)) on one node."""
    return density ** 2 / (4 * capacitance ** 2 * amplitude ** 2 * (2 * math.pi * offset) ** 2)


def dbc_hz(parameters, itune, range_h, offset=10e3):
    """Estimated phase noise at offset from the carrier, in dBc/Hz."""
    core = settling._select(parameters["transfer"], itune, range_h)
    currents = settling._select(parameters["noise"], itune, range_h)
    first = settling.balance_amplitude(parameters, itune, range_h)
    second = first * core["gx"] / (settling.angular_frequency(parameters, itune, range_h) * core["c2"])
    total = (phase_noise(currents["current_y"], core["c1"], first, offset)
             + phase_noise(currents["current_z"], core["c2"], second, offset))
    return 10 * math.log10(total)
