"""Long spectra of V1 from the nonlinear two-state equation.

    C dv/dt = i(v) - (G_ac - G_dc) v,   v = (v1, v2) about the rest levels

i(v) is the sum of the swept dc curves (the core's current into Y against Y - X at the balanced
IBT share, the OTA's current into Y against Z - VREF, and the conveyor's copy into Z against
Y - X, with the loss at Z), each fitted by a Chebyshev series. C is the measured two-port
capacitance, and G_ac - G_dc puts back the small-signal terms that the dc curves miss. The
IBT share is held where the envelope equation balances at the settled amplitude, so the
amplitude stays there while the loop's own integrator, far slower than a cycle, is left out.
"""

import math

import numpy as np
from numpy.polynomial import chebyshev
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from model import settling
from sine import measure

DEGREE = 9
HIGHEST = 9
FFT_CYCLES = 16
POINTS_A_CYCLE = 128


def fit(offsets, current):
    """Chebyshev series of a swept curve over its own span."""
    offsets = np.asarray(offsets, dtype=float)
    return chebyshev.Chebyshev.fit(offsets, np.asarray(current, dtype=float), DEGREE,
                                   domain=[offsets[0], offsets[-1]])


def static_harmonics(curve, amplitude, highest=HIGHEST, angles=256):
    """Harmonics of curve(amplitude cos t) against the fundamental in percent, indexed by order."""
    theta = 2 * np.pi * np.arange(angles) / angles
    spectrum = np.abs(np.fft.rfft(curve(amplitude * np.cos(theta))))
    if spectrum[1] <= 0:
        raise settling.ModelError("no fundamental")
    return 100 * spectrum[:highest + 1] / spectrum[1]


def _dc_slope(curve):
    return float(curve.deriv()(0.0))


def balanced_share(core, amplitude):
    """IBT share at which the envelope neither grows nor decays at this amplitude."""
    def rate(share):
        return settling.growth_rate(core, amplitude, share)
    if rate(0.0) * rate(1.0) > 0:
        raise settling.ModelError("no IBT share balances the amplitude")
    return brentq(rate, 0.0, 1.0, xtol=1e-9)


def waveform(core, amplitude, cycles, angular):
    """Time and v1 over the last cycles of a run of cycles from v1 = amplitude."""
    offsets = np.asarray(core["offsets"])
    shares = np.asarray(core["shares"])
    curves = np.asarray(core["y_from_y"])
    y_by_share = [fit(offsets, curve) for curve in curves]
    y_from_z = fit(offsets, core["y_from_z"])
    z_from_y = fit(offsets, core["z_from_y"])
    z_from_z = fit(offsets, core["z_from_z"])
    rest = [y_from_z(0.0), z_from_y(0.0) + z_from_z(0.0)]

    # small-signal terms of the measured two-port that the dc curves miss
    middle = y_by_share[len(shares) // 2]
    extra = np.array([[core["g1"] + _dc_slope(middle), core["gm"] + _dc_slope(y_from_z)],
                      [-core["gx"] + _dc_slope(z_from_y), core["g2"] + _dc_slope(z_from_z)]])
    inverse = np.linalg.inv(np.array([[core["c1"], core["c12"]], [core["c21"], core["c2"]]]))
    share = balanced_share(core, amplitude)

    def y_current(v1, share):
        index = min(max(np.searchsorted(shares, share) - 1, 0), len(shares) - 2)
        weight = (share - shares[index]) / (shares[index + 1] - shares[index])
        low, high = y_by_share[index], y_by_share[index + 1]
        return (1 - weight) * (low(v1) - low(0.0)) + weight * (high(v1) - high(0.0))

    def slope(t, state):
        v1, v2 = state
        currents = np.array([y_current(v1, share) + y_from_z(v2) - rest[0],
                             z_from_y(v1) + z_from_z(v2) - rest[1]])
        currents -= extra @ np.array([v1, v2])
        return inverse @ currents

    period = 2 * math.pi / angular
    stop = cycles * period
    # two cycles more than the transform, because its window starts at a crossing
    kept = FFT_CYCLES + 2
    grid = stop - kept * period + np.arange(kept * POINTS_A_CYCLE + 1) * period / POINTS_A_CYCLE
    solution = solve_ivp(slope, (0.0, stop), [amplitude, 0.0], method="DOP853", t_eval=grid,
                         rtol=1e-9, atol=1e-12 * max(amplitude, 1e-3), max_step=period / 8)
    if not solution.success:
        raise settling.ModelError(f"the two-state equation failed: {solution.message}")
    return solution.t, solution.y[0]


def harmonics(parameters, itune, range_h, cycles=400):
    """Harmonic sizes of V1 in percent (index = order) and its THD, at the settled amplitude."""
    core = settling._select(parameters["transfer"], itune, range_h)
    amplitude = settling.balance_amplitude(parameters, itune, range_h)
    angular = settling.angular_frequency(parameters, itune, range_h)
    t, v1 = waveform(core, amplitude, cycles, angular)
    sizes = measure.harmonic_sizes(t, v1, FFT_CYCLES, HIGHEST)
    return {"sizes_pct": sizes.tolist(), "thd_pct": measure.thd(t, v1, FFT_CYCLES),
            "amplitude_v": core["buffer_gain"] * amplitude}
