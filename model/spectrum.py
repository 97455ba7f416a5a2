"""Long spectra of V1 from the nonlinear two-state equation.

    C dv/dt = i(v) - (G_ac - G_dc) v,   v = (v1, v2) about the rest levels

i(v) is the sum of the swept dc curves (the core's current into Y against Y - X at the balanced
IBT share, the OTA's current into Y against Z - VREF, and the conveyor's copy into Z against
Y - X, with the loss at Z), each fitted by a Chebyshev series. C is the measured two-port
capacitance, and G_ac - G_dc puts back the small-signal terms that the dc curves miss. The
IBT share is held fixed, so the loop's own integrator, far slower than a cycle, is left out.
It starts where the envelope equation balances at the settled amplitude and is then moved by
a few short runs until the amplitude no longer drifts, because the compression of the
conveyor and the OTA also moves the balance.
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

# cycles between rescales of the amplitude
CHUNK = 20

# short runs that find the share which holds the amplitude
DRIFT_CYCLES = 24
STEP_LIMIT = 0.02
DRIFT_LIMIT = 1e-5
SECANT_STEPS = 6


class Curve:
    """Chebyshev series of a swept curve over its own span, continued by straight lines beyond it.

    A state that leaves the swept span while the share is still being found would otherwise meet
    the series' high powers, and the run diverged at ITUNE 32 uA in range H at ff_cold.
    """

    def __init__(self, offsets, current):
        offsets = np.asarray(offsets, dtype=float)
        self.series = chebyshev.Chebyshev.fit(offsets, np.asarray(current, dtype=float), DEGREE,
                                              domain=[offsets[0], offsets[-1]])
        self.low, self.high = offsets[0], offsets[-1]
        slope = self.series.deriv()
        self.edges = [(self.low, self.series(self.low), slope(self.low)),
                      (self.high, self.series(self.high), slope(self.high))]

    def __call__(self, v):
        inside = self.series(np.clip(v, self.low, self.high))
        (low, low_value, low_slope), (high, high_value, high_slope) = self.edges
        return np.where(v < low, low_value + low_slope * (v - low),
                        np.where(v > high, high_value + high_slope * (v - high), inside))

    def deriv(self):
        return self.series.deriv()


def fit(offsets, current):
    return Curve(offsets, current)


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


def waveform(core, amplitude, cycles, angular, share=None, keep=None):
    """Time and v1 over the last cycles of a run of cycles from v1 = amplitude, at an IBT share."""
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
    share = balanced_share(core, amplitude) if share is None else share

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
    kept = min(FFT_CYCLES + 2, cycles) if keep is None else keep

    # Runs of CHUNK cycles, each rescaled to the amplitude at its start, because at some
    # currents the balance is unstable and the amplitude would leave it within the run. The
    # last kept cycles run free and are sampled for the transform.
    state = np.array([amplitude, 0.0])
    done = 0
    while cycles - done > kept:
        length = min(CHUNK, cycles - done - kept)
        grid = np.linspace((done + length - 1) * period, (done + length) * period, POINTS_A_CYCLE + 1)
        solution = _solve(slope, done * period, (done + length) * period, state, grid, amplitude, period)
        state = solution.y[:, -1] * amplitude / np.abs(solution.y[0]).max()
        done += length
    grid = np.linspace(done * period, (done + kept) * period, kept * POINTS_A_CYCLE + 1)
    solution = _solve(slope, done * period, (done + kept) * period, state, grid, amplitude, period)
    return solution.t, solution.y[0]


def _solve(slope, begin, end, state, grid, amplitude, period):
    solution = solve_ivp(slope, (begin, end), state, method="DOP853", t_eval=grid, rtol=1e-9,
                         atol=1e-12 * max(amplitude, 1e-3), max_step=period / 8)
    if not solution.success:
        raise settling.ModelError(f"the two-state equation failed: {solution.message}")
    return solution


def drift(core, amplitude, angular, share):
    """Growth of the amplitude in neper a cycle over a short run at a fixed share."""
    t, v1 = waveform(core, amplitude, DRIFT_CYCLES, angular, share, keep=DRIFT_CYCLES)
    cycles = (len(t) - 1) // POINTS_A_CYCLE
    peaks = np.abs(v1[:cycles * POINTS_A_CYCLE]).reshape(cycles, POINTS_A_CYCLE).max(axis=1)
    early, late = peaks[4:8], peaks[-4:]
    return math.log(np.mean(late) / np.mean(early)) / (cycles - 8)


def settled_share(core, amplitude, angular):
    """IBT share at which the two-state equation holds its amplitude, by the secant method."""
    first = balanced_share(core, amplitude)
    second = first + 0.005
    rates = [drift(core, amplitude, angular, first), drift(core, amplitude, angular, second)]
    for _ in range(SECANT_STEPS):
        if abs(rates[-1]) < DRIFT_LIMIT:
            break
        if rates[-1] == rates[-2]:
            raise settling.ModelError("the amplitude drift does not move with the share")
        step = -rates[-1] * (second - first) / (rates[-1] - rates[-2])
        first, second = second, second + min(max(step, -STEP_LIMIT), STEP_LIMIT)
        rates.append(drift(core, amplitude, angular, second))
    if abs(rates[-1]) >= DRIFT_LIMIT:
        raise settling.ModelError(f"the amplitude still drifts {rates[-1]:.2g} neper a cycle")
    return second


def harmonics(parameters, itune, range_h, cycles=400):
    """Harmonic sizes of V1 in percent (index = order) and its THD, at the settled amplitude."""
    core = settling._select(parameters["transfer"], itune, range_h)
    amplitude = settling.balance_amplitude(parameters, itune, range_h)
    angular = settling.angular_frequency(parameters, itune, range_h)
    share = settled_share(core, amplitude, angular)
    t, v1 = waveform(core, amplitude, cycles, angular, share)
    sizes = measure.harmonic_sizes(t, v1, FFT_CYCLES, HIGHEST)
    return {"sizes_pct": sizes.tolist(), "thd_pct": measure.thd(t, v1, FFT_CYCLES),
            "amplitude_v": core["buffer_gain"] * amplitude}
