import math

import numpy as np

from model import frequency


def lead_deg(yz, y21):
    """Lead of v1 over v2 from the Z node equation, v1 / v2 = -Yz / y21."""
    return math.degrees(np.angle(-yz / y21))


def ratio(yz, y21):
    """|v1 / v2|, which is k1 = w0 Rx C2 for a lossless Z node."""
    return abs(yz / y21)


def lossy_z_error_deg(gz, w, c2):
    """Phase error that a conductance at Z alone gives, atan(Gz / (w C2))."""
    return math.degrees(math.atan2(gz, w * c2))


def at(parameters, itune, range_h, amplitude_y):
    """Settled frequency, phase error and amplitude ratio of the states at ITUNE.

    Both buffers are the same cell, so the ratio at the pins is taken as that of Y and Z.
    """
    w, g, amplitude_z = frequency.settled(parameters, itune, range_h, amplitude_y)
    _, yz, _, y21 = frequency.loop(parameters, itune, range_h, w, amplitude_y, amplitude_z)
    lead = lead_deg(yz, y21)
    return {"f_hz": w / (2 * math.pi), "phase_err_deg": lead - 90, "ratio": ratio(yz, y21),
            "amplitude_z_v": amplitude_z, "loop_g_s": g}
