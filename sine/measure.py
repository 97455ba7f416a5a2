import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

MIN_POINTS = 64
MIN_SWING = 1e-4
HYSTERESIS = 0.1
LEVEL_SHARE = 1 / 3
PERIOD_SPREAD = 0.2
THD_RAW_POINTS = 50
THD_POINTS = 128
SLEW_TONES = 10


class MeasureError(Exception):
    pass


def load_wrdata(path, count):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [words for words in lines if words]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # ngspice writes a line of vector names only with wr_vecnames set
    columns = 2 * count
    if not _numeric(lines[0][0]):
        if len(lines[0]) != columns:
            raise MeasureError(f"{path}: header has {len(lines[0])} columns, expected {columns}")
        lines = lines[1:]
    rows = []
    for number, words in enumerate(lines, start=1):
        if len(words) != columns:
            raise MeasureError(f"{path}: data line {number} has {len(words)} columns, expected {columns}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}: data line {number} is not numeric") from None
    if len(rows) < MIN_POINTS:
        raise MeasureError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    time = data[:, 0]
    for index in range(1, count):
        if not np.allclose(data[:, 2 * index], time, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: time columns of vectors 1 and {index + 1} differ")
    if not np.all(np.diff(time) > 0):
        raise MeasureError(f"{path}: time does not rise")
    return (time, *(data[:, 2 * index + 1] for index in range(count)))


def _numeric(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _check(t, *signals):
    t = np.asarray(t, dtype=float)
    signals = [np.asarray(v, dtype=float) for v in signals]
    if t.ndim != 1 or len(t) < MIN_POINTS:
        raise MeasureError(f"record has {t.size} points, at least {MIN_POINTS} needed")
    for v in signals:
        if v.shape != t.shape:
            raise MeasureError("time and signal differ in length")
    if not all(np.all(np.isfinite(array)) for array in (t, *signals)):
        raise MeasureError("record holds NaN or infinite values")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("time does not rise")
    return (t, *signals)


def _tail(t, v):
    keep = t >= t[-1] - LEVEL_SHARE * (t[-1] - t[0])
    return v[keep]


def crossings(t, v, level=None):
    t, v = _check(t, v)
    tail = _tail(t, v)
    swing = tail.max() - tail.min()
    if swing < MIN_SWING:
        raise MeasureError(f"flat signal ({swing * 1e3:.3g} mV peak to peak at the end)")
    if level is None:
        level = (tail.max() + tail.min()) / 2

    # a rising crossing counts once the signal has been below the band and then clears it
    low = level - HYSTERESIS * swing
    high = level + HYSTERESIS * swing
    found = []
    armed = False
    below = v < level
    last = -1
    for index in range(len(v)):
        if v[index] < low:
            armed = True
        if index > 0 and below[index - 1] and not below[index]:
            last = index
        if armed and v[index] > high and last > 0:
            j = last
            share = (level - v[j - 1]) / (v[j] - v[j - 1])
            found.append(t[j - 1] + share * (t[j] - t[j - 1]))
            armed = False
            last = -1
    return np.array(found)


def _cycles(t, v, cycles, level=None):
    edges = crossings(t, v, level)
    if len(edges) < cycles + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} whole cycles, at least {cycles} needed")
    edges = edges[-cycles - 1:]
    periods = np.diff(edges)
    middle = np.median(periods)
    if np.any(np.abs(periods - middle) > PERIOD_SPREAD * middle):
        raise MeasureError("irregular cycles in the measured window")
    return edges


def _extreme(t, v, index, sign):
    if index == 0 or index == len(v) - 1:
        return v[index]

    # parabola through the sample and its neighbours, for coarse time steps
    x = (t[index - 1:index + 2] - t[index]) / (t[index + 1] - t[index - 1])
    y = v[index - 1:index + 2]
    a, b, c = np.polyfit(x, y, 2)
    if sign * a >= 0:
        return v[index]
    return max(sign * (c - b * b / (4 * a)), sign * v[index]) * sign


def _cycle_amplitudes(t, v, edges):
    amplitudes = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = np.flatnonzero((t >= start) & (t <= stop))
        if len(inside) < 4:
            raise MeasureError("too few points in a cycle")
        top = inside[np.argmax(v[inside])]
        bottom = inside[np.argmin(v[inside])]
        amplitudes.append((_extreme(t, v, top, 1) - _extreme(t, v, bottom, -1)) / 2)
    return np.array(amplitudes), (edges[:-1] + edges[1:]) / 2


def envelope(t, v):
    """Half peak-to-peak of every whole cycle, with the middle time of each."""
    t, v = _check(t, v)
    edges = crossings(t, v)
    if len(edges) < 2:
        raise MeasureError("no whole cycle")
    return _cycle_amplitudes(t, v, edges)


def frequency(t, v, cycles=20):
    edges = _cycles(t, v, cycles)
    return cycles / (edges[-1] - edges[0])


def _wrap(degrees):
    return 180 - np.mod(180 - degrees, 360)


def phase(t, v1, v2, cycles=20):
    t, v1, v2 = _check(t, v1, v2)
    first = _cycles(t, v1, cycles)
    second = crossings(t, v2)
    leads = []
    for start, stop in zip(first[:-1], first[1:]):
        inside = second[(second >= start) & (second < stop)]
        if len(inside) != 1:
            raise MeasureError(f"v2 crosses {len(inside)} times in one cycle of v1")
        leads.append(360 * (inside[0] - start) / (stop - start))

    # average about the circular mean so that leads near 180 degrees do not cancel
    leads = np.array(leads)
    centre = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(leads)))))
    return float(_wrap(centre + np.mean(_wrap(leads - centre))))


def amplitude(t, v, cycles=20):
    t, v = _check(t, v)
    amplitudes, _ = _cycle_amplitudes(t, v, _cycles(t, v, cycles))
    return float(np.mean(amplitudes))


def steady(t, v, cycles=20):
    t, v = _check(t, v)
    amplitudes, middles = _cycle_amplitudes(t, v, _cycles(t, v, cycles))
    slope = np.polyfit(middles, amplitudes, 1)[0]
    return float(slope * (middles[-1] - middles[0]) / np.mean(amplitudes))


def cycles90(t, v, start, final=None):
    t, v = _check(t, v)
    if final is None:
        final = amplitude(t, v)
    if not final > 0:
        raise MeasureError("final amplitude is not positive")
    rate = frequency(t, v)
    edges = crossings(t, v)
    amplitudes, middles = _cycle_amplitudes(t, v, edges)

    reached = np.flatnonzero(amplitudes >= 0.9 * final)
    if len(reached) == 0:
        raise MeasureError("never reaches 90 % of the final amplitude")
    index = reached[0]
    if index == 0:
        when = middles[0]
    else:
        share = (0.9 * final - amplitudes[index - 1]) / (amplitudes[index] - amplitudes[index - 1])
        when = middles[index - 1] + share * (middles[index] - middles[index - 1])
    if when < start:
        raise MeasureError("reaches 90 % of the final amplitude before the start time")
    return float((when - start) * rate)


def overshoot(t, v, final=None):
    """Largest per-cycle amplitude over the final amplitude."""
    t, v = _check(t, v)
    if final is None:
        final = amplitude(t, v)
    if not final > 0:
        raise MeasureError("final amplitude is not positive")
    amplitudes, _ = envelope(t, v)
    return float(np.max(amplitudes) / final)


def cycles_settle(t, v, start, final=None, band=0.1):
    """Cycles from start until the per-cycle amplitude last enters final (1 +- band)."""
    t, v = _check(t, v)
    if final is None:
        final = amplitude(t, v)
    if not final > 0:
        raise MeasureError("final amplitude is not positive")
    rate = frequency(t, v)
    amplitudes, middles = envelope(t, v)
    keep = middles >= start
    amplitudes, middles = amplitudes[keep], middles[keep]
    if len(amplitudes) < 2:
        raise MeasureError("fewer than two cycles after the start time")
    outside = np.flatnonzero(np.abs(amplitudes / final - 1) > band)
    if len(outside) == 0:
        return float((middles[0] - start) * rate)
    index = outside[-1]
    if index == len(amplitudes) - 1:
        raise MeasureError("amplitude still outside the band in the last cycle")

    # interpolate to the edge of the band between the last cycle outside and the next one
    edge = final * (1 + band if amplitudes[index] > final else 1 - band)
    share = (edge - amplitudes[index]) / (amplitudes[index + 1] - amplitudes[index])
    share = min(max(share, 0.0), 1.0)
    when = middles[index] + share * (middles[index + 1] - middles[index])
    return float((when - start) * rate)


def fundamental_phase(t, v1, v2, cycles=20):
    """Lead of the fundamental of v1 over that of v2, from a DFT over whole cycles of v1."""
    t, v1, v2 = _check(t, v1, v2)
    edges = _cycles(t, v1, cycles)
    crossings(t, v2)
    count = THD_POINTS * cycles
    grid = edges[0] + np.arange(count) * (edges[-1] - edges[0]) / count
    first = max(np.searchsorted(t, edges[0]) - 3, 0)
    last = min(np.searchsorted(t, edges[-1]) + 3, len(t))
    if last - first < THD_RAW_POINTS // 2 * cycles:
        raise MeasureError("too few points for the fundamental")
    kernel = np.exp(-2j * np.pi * cycles * np.arange(count) / count)
    parts = [np.sum(CubicSpline(t[first:last], v[first:last])(grid) * kernel) for v in (v1, v2)]
    if abs(parts[1]) < 0.05 * abs(parts[0]):
        raise MeasureError("v2 has no fundamental at the frequency of v1")
    return float(_wrap(np.degrees(np.angle(parts[0] / parts[1]))))


def range_changes(t, pin):
    """Times at which the RANGE pin crosses half its swing, with the new range (1 for H)."""
    t, pin = _check(t, pin)
    high, low = pin.max(), pin.min()
    if high - low < 0.5:
        raise MeasureError("RANGE never changes")
    above = pin > (high + low) / 2
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]) + 1:
        level = (high + low) / 2
        share = (level - pin[index - 1]) / (pin[index] - pin[index - 1])
        found.append((t[index - 1] + share * (t[index] - t[index - 1]), int(above[index])))
    return found


def _spectrum(t, v, cycles, highest):
    t, v = _check(t, v)
    rate = frequency(t, v, cycles)
    begin = t[-1] - cycles / rate
    if begin < t[0]:
        raise MeasureError("record shorter than the FFT window")
    raw = np.count_nonzero(t >= begin)
    if raw < THD_RAW_POINTS * cycles:
        raise MeasureError(f"{raw} points in {cycles} cycles, at least {THD_RAW_POINTS} a cycle needed")
    count = THD_POINTS * cycles
    if highest * cycles >= count // 2:
        raise MeasureError("too few points a cycle for the highest harmonic")

    # uniform resampling over whole periods, endpoint excluded
    grid = begin + np.arange(count) * (cycles / rate) / count
    first = max(np.searchsorted(t, begin) - 3, 0)
    spectrum = np.abs(np.fft.rfft(CubicSpline(t[first:], v[first:])(grid)))
    if spectrum[cycles] <= 0:
        raise MeasureError("no fundamental")
    return spectrum[cycles * np.arange(highest + 1)] / spectrum[cycles]


def harmonic_sizes(t, v, cycles=16, highest=9):
    """Each harmonic against the fundamental in percent, indexed by its order (index 1 reads 100)."""
    return 100 * _spectrum(t, v, cycles, highest)


def thd(t, v, cycles=16, harmonics=range(2, 10)):
    harmonics = list(harmonics)
    sizes = _spectrum(t, v, cycles, max(harmonics))
    return float(100 * math.sqrt(sum(sizes[h] ** 2 for h in harmonics)))


def settled(t, v, low, high, steady_max, cycles=20):
    """Amplitude and its relative drift over the last cycles, refused outside low..high or above steady_max."""
    t, v = _check(t, v)
    size = amplitude(t, v, cycles)
    change = steady(t, v, cycles)
    if not low <= size <= high:
        raise MeasureError(f"amplitude {size * 1e3:.4g} mV outside {low * 1e3:g} to {high * 1e3:g} mV")
    if abs(change) > steady_max:
        raise MeasureError(f"amplitude changes by {change * 100:.3g} % over the measured cycles")
    return size, change


def quadrature(t, v1, v2, cycles=20):
    """Lead of v1 over v2 by crossings and by fundamentals, errors from 90 degrees, and the amplitude ratio."""
    t, v1, v2 = _check(t, v1, v2)
    crossing = phase(t, v1, v2, cycles)
    fundamental = fundamental_phase(t, v1, v2, cycles)
    figures = {
        "phase_cross_deg": crossing,
        "phase_fund_deg": fundamental,
        "phase_cross_err_deg": abs(crossing - 90),
        "phase_fund_err_deg": abs(fundamental - 90),
    }
    figures["phase_err_deg"] = max(figures["phase_cross_err_deg"], figures["phase_fund_err_deg"])
    figures["ratio"] = amplitude(t, v1, cycles) / amplitude(t, v2, cycles)
    return figures


def tones(t, injection, count):
    t, injection = _check(t, injection)
    count = int(count)
    if count < 2:
        raise MeasureError("at least two tones are needed")
    points = 1 << max(12, int(np.ceil(np.log2(len(t)))))
    grid = np.linspace(t[0], t[-1], points)
    samples = np.interp(grid, t, injection)
    samples = (samples - samples.mean()) * np.hanning(points)

    # zero-padded spectrum, peaks refined by a parabola through the log magnitudes
    padded = 8 * points
    spectrum = np.abs(np.fft.rfft(samples, padded))
    step = 1 / (padded * (grid[1] - grid[0]))
    found = []
    for index in np.argsort(spectrum)[::-1]:
        if len(found) == count:
            break
        if index == 0 or index == len(spectrum) - 1:
            continue
        if spectrum[index] < spectrum[index - 1] or spectrum[index] < spectrum[index + 1]:
            continue
        if any(abs(index - other) < 16 for other, _ in found):
            continue
        found.append((index, spectrum[index]))
    if len(found) < count or min(size for _, size in found) < 0.1 * max(size for _, size in found):
        raise MeasureError(f"injection holds fewer than {count} tones")
    rates = []
    for index, _ in sorted(found):
        low, middle, high = np.log(spectrum[index - 1:index + 2])
        shift = 0.5 * (low - high) / (low - 2 * middle + high)
        rates.append((index + shift) * step)
    if rates[0] * (t[-1] - t[0]) < 2:
        raise MeasureError("record holds fewer than two periods of the lowest tone")

    # the peaks are good to a part in a thousand, so fit the tones themselves for the loop gain's phase
    centred = t - t.mean()

    def residual(trial):
        basis = _tone_basis(centred, trial)
        return injection - basis @ np.linalg.lstsq(basis, injection, rcond=None)[0]

    fitted = least_squares(residual, np.array(rates), x_scale=np.array(rates) * 1e-3)
    if not fitted.success or np.any(np.abs(fitted.x / rates - 1) > 0.01):
        raise MeasureError("tones do not fit the injection")
    return fitted.x


def _tone_basis(centred, rates):
    columns = [np.ones_like(centred), centred / (centred[-1] - centred[0])]
    for rate in rates:
        columns += [np.cos(2 * np.pi * rate * centred), np.sin(2 * np.pi * rate * centred)]
    return np.column_stack(columns)


def loop_gain(t, driven, returned, count=4):
    """Loop gain -returned/driven at each injected tone, for a series voltage injection."""
    t, driven, returned = _check(t, driven, returned)

    # uniform samples, so that ripple at the oscillation frequency does not leak into the fit
    grid = np.linspace(t[0], t[-1], max(len(t), 4096))
    driven = CubicSpline(t, driven)(grid)
    returned = CubicSpline(t, returned)(grid)
    t = grid
    rates = tones(t, driven - returned, count)

    # least squares on the tones with an offset and a drift
    basis = _tone_basis(t - t.mean(), rates)
    fits = np.linalg.lstsq(basis, np.column_stack([driven, returned]), rcond=None)[0]
    first = fits[2::2, 0] - 1j * fits[3::2, 0]
    second = fits[2::2, 1] - 1j * fits[3::2, 1]

    # a loop that still slews is off its operating point, so its tones say nothing of the margin
    injected = np.hypot(fits[2::2, 0] - fits[2::2, 1], fits[3::2, 0] - fits[3::2, 1]).max()
    if abs(fits[1, 1]) > SLEW_TONES * injected:
        raise MeasureError(f"the loop has not settled: the return drifts {1e3 * fits[1, 1]:.1f} mV "
                           f"over the record, against tones of {1e3 * injected:.2f} mV")
    if np.any(np.abs(first) == 0):
        raise MeasureError("no signal at the driven side")
    return rates, -second / first


def phase_margin(rates, gains):
    """Phase margin and crossover from loop gains at rising frequencies, interpolated in log f."""
    rates = np.asarray(rates, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if len(rates) < 2 or len(rates) != len(gains) or np.any(np.diff(rates) <= 0):
        raise MeasureError("tones must rise")
    size = np.log(np.abs(gains))
    angle = np.unwrap(np.angle(gains))
    # the phase is read in (-360, 0] degrees at the lowest tone
    angle -= 2 * np.pi * np.ceil(angle[0] / (2 * np.pi))
    above = np.flatnonzero((size[:-1] >= 0) & (size[1:] < 0))
    if len(above) != 1 or np.any(size[above[0] + 1:] >= 0):
        raise MeasureError("loop gain does not cross unity once within the tones")
    index = above[0]
    share = size[index] / (size[index] - size[index + 1])
    crossing = np.exp(np.log(rates[index]) + share * (np.log(rates[index + 1]) - np.log(rates[index])))
    margin = 180 + np.degrees(angle[index] + share * (angle[index + 1] - angle[index]))
    return float(margin), float(crossing)


def _supply_start(t, vdd):
    final = vdd[-1]
    if not final > 0:
        raise MeasureError("supply never rises")
    return t[np.argmax(vdd >= 0.01 * final)]


def _report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def _osc(arguments):
    t, v1, v2, vdd, vdsat = load_wrdata(arguments.file, 4)
    _report("phase_deg", phase(t, v1, v2))
    _report("f_khz", frequency(t, v1) / 1e3)
    first = amplitude(t, v1)
    _report("v1_mv", first * 1e3)
    second = amplitude(t, v2)
    _report("v2_mv", second * 1e3)
    _report("ratio", first / second)
    change = steady(t, v1)
    _report("steady_pct", change * 100)

    # counted from rest, where the supply ramp begins, so a start that is quick enough to finish
    # inside the ramp still reads as a positive count
    start = _supply_start(t, vdd)
    _report("cycles90", cycles90(t, v1, start, first))
    _report("overshoot_v1", overshoot(t, v1, first))
    _report("overshoot_v2", overshoot(t, v2, second))
    _report("overshoot", max(overshoot(t, v1, first), overshoot(t, v2, second)))
    _report("cycles_settle", cycles_settle(t, v1, start, first))

    # room under the v1 buffer's sink at the lowest point of the settled cycles
    edges = _cycles(t, v1, 20)
    window = np.flatnonzero((t >= edges[0]) & (t <= edges[-1]))
    lowest = window[np.argmin(v1[window])]
    _report("v1_min_v", v1[lowest])
    _report("sink_margin_mv", (v1[lowest] - vdsat[lowest]) * 1e3)
    if abs(change) > arguments.steady_max:
        raise MeasureError(f"v1 amplitude changes by {change * 100:.3g} % over the measured cycles")


def _tune(arguments):
    t, v1, v2 = load_wrdata(arguments.file, 2)
    _report("f_khz", frequency(t, v1) / 1e3)
    size = amplitude(t, v1) * 1e3
    _report("v1_mv", size)
    change = steady(t, v1)
    _report("steady_pct", change * 100)
    _report("phase_deg", phase(t, v1, v2))
    if not arguments.amplitude_min <= size <= arguments.amplitude_max:
        raise MeasureError(f"v1 amplitude {size:.4g} mV outside {arguments.amplitude_min:g} to {arguments.amplitude_max:g} mV")
    if abs(change) > arguments.steady_max:
        raise MeasureError(f"v1 amplitude changes by {change * 100:.3g} % over the measured cycles")


def _thd(arguments):
    t, v1 = load_wrdata(arguments.file, 1)
    _report("thd_pct", thd(t, v1))
    _report("f_khz", frequency(t, v1) / 1e3)


def _quad(arguments):
    t, v1, v2 = load_wrdata(arguments.file, 2)
    _report("f_khz", frequency(t, v1) / 1e3)
    size, change = settled(t, v1, arguments.amplitude_min * 1e-3, arguments.amplitude_max * 1e-3,
                           arguments.steady_max)
    _report("v1_mv", size * 1e3)
    _report("steady_pct", change * 100)
    for name, value in quadrature(t, v1, v2).items():
        _report(name, value)
    _report("thd_pct", thd(t, v1))


def _rangeswitch(arguments):
    t, v1, pin = load_wrdata(arguments.file, 2)
    changes = range_changes(t, pin)
    if len(changes) < 2:
        raise MeasureError(f"{len(changes)} range change, two needed")
    bounds = [time for time, _ in changes] + [t[-1]]

    # the first range must have settled before it is left
    keep = t <= changes[0][0]
    change = steady(t[keep], v1[keep])
    _report("before_v1_mv", amplitude(t[keep], v1[keep]) * 1e3)
    _report("before_steady_pct", change * 100)
    if abs(change) > arguments.steady_max:
        raise MeasureError(f"v1 amplitude changes by {change * 100:.3g} % before the first change")
    worst = None
    for (time, high), stop in zip(changes, bounds[1:]):
        name = "to_h" if high else "to_l"
        keep = (t >= time) & (t <= stop)
        segment, values = t[keep], v1[keep]
        final = amplitude(segment, values)
        _report(f"{name}_v1_mv", final * 1e3)
        change = steady(segment, values)
        _report(f"{name}_steady_pct", change * 100)
        count = cycles_settle(segment, values, time, final)
        _report(f"{name}_cycles", count)
        if abs(change) > arguments.steady_max:
            raise MeasureError(f"v1 amplitude changes by {change * 100:.3g} % before the next change")
        worst = count if worst is None else max(worst, count)
    _report("cycles_recover", worst)


def _agc(arguments):
    t, driven, returned = load_wrdata(arguments.file, 2)
    keep = t >= t[-1] - arguments.window * (t[-1] - t[0])
    rates, gains = loop_gain(t[keep], driven[keep], returned[keep], arguments.tones)
    for number, (rate, gain) in enumerate(zip(rates, gains), start=1):
        _report(f"tone{number}_khz", rate / 1e3)
        _report(f"tone{number}_gain_db", 20 * np.log10(abs(gain)))
        _report(f"tone{number}_phase_deg", np.degrees(np.angle(gain)))
    margin, crossing = phase_margin(rates, gains)
    _report("crossover_khz", crossing / 1e3)
    _report("pm_deg", margin)


def _settled_arguments(parser):
    parser.add_argument("file")
    parser.add_argument("--amplitude-min", type=float, default=80, help="mV")
    parser.add_argument("--amplitude-max", type=float, default=120, help="mV")
    parser.add_argument("--steady-max", type=float, default=0.02, help="largest relative amplitude change")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sine.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    osc = commands.add_parser("osc", help="v(v1) v(v2) v(vdd) and the v1 sink's vdsat from a supply ramp")
    osc.add_argument("file")
    osc.add_argument("--steady-max", type=float, default=0.02, help="largest relative amplitude change")
    osc.set_defaults(run=_osc)
    switch = commands.add_parser("rangeswitch", help="v(v1) v(range) across changes of RANGE")
    switch.add_argument("file")
    switch.add_argument("--steady-max", type=float, default=0.02, help="largest relative amplitude change")
    switch.set_defaults(run=_rangeswitch)
    tune = commands.add_parser("tune", help="v(v1) v(v2) from near balance")
    _settled_arguments(tune)
    tune.set_defaults(run=_tune)
    loop = commands.add_parser("agc", help="v(ctrli) v(ctrlo) around a series tone injection")
    loop.add_argument("file")
    loop.add_argument("--tones", type=int, default=4, help="number of injected tones")
    loop.add_argument("--window", type=float, default=0.5, help="share of the record, from its end, that is analysed")
    loop.set_defaults(run=_agc)
    quad = commands.add_parser("quad", help="v(v1) v(v2), settled")
    _settled_arguments(quad)
    quad.set_defaults(run=_quad)
    distortion = commands.add_parser("thd", help="v(v1) over whole cycles")
    distortion.add_argument("file")
    distortion.set_defaults(run=_thd)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except MeasureError as error:
        print(f"sine.measure {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
