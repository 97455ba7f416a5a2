import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sine import measure, spice  # noqa: E402

DECK = ROOT / "benches" / "tune.sp"

# typical tuning law of range H, f = F_REF (I / I_REF) ** EXPONENT, and range L a quarter of it
F_REF = 690e3
I_REF = 8e-6
EXPONENT = 0.55
ITUNE_MIN = 0.5e-6
ITUNE_MAX = 32e-6


class Law(NamedTuple):
    itune: tuple
    exponents: tuple


# tuning law of range H by corner, ITUNE and local exponent at 200 and 800 kHz
# Each exponent is that of the last step into the landing current of the nominal trim in the CI
# run of commit e06ba03, and each current is that landing current moved to the exact target by it.
# Note that tt is flatter near 800 kHz than ss and ff, so a step sized with their exponent falls
# short there.
ANCHORS = (200e3, 800e3)
TYPICAL = Law(tuple(I_REF * (f / F_REF) ** (1 / EXPONENT) for f in ANCHORS), (EXPONENT, EXPONENT))
LAWS = {
    ("tt", 27): Law((1.007e-6, 11.36e-6), (0.60, 0.48)),
    ("ss", 0): Law((1.260e-6, 16.07e-6), (0.59, 0.80)),
    ("ss", 85): Law((1.505e-6, 19.59e-6), (0.58, 0.82)),
    ("ff", 0): Law((0.6924e-6, 7.777e-6), (0.58, 0.81)),
    ("ff", 85): Law((0.8133e-6, 10.32e-6), (0.53, 0.84)),
}

# search
TOLERANCE = 0.01
RUNS = 6
SLOPE_MIN = 0.2
SLOPE_MAX = 1.5
STEP_MAX = math.log(4)

# A short run closer than this to the target is followed by a full-length run at the next point
# rather than another short one. A 15 % error in the slope then still lands within 0.75 %.
STRAIGHT = 0.05

# run lengths in cycles of the expected frequency
SHORT_CYCLES = 100
LONG_CYCLES = 250

# settled amplitude, as the tune bench asks
AMPLITUDE_MIN = 80e-3
AMPLITUDE_MAX = 120e-3
STEADY_MAX = 0.02

class RunError(Exception):
    pass


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None or value == "":
        raise RunError(f"SIGNOFF_{name} is not set")
    return value


def simulate(folder, header, netlist, parameters):
    try:
        spice.run(folder, "tune.sp", spice.deck(DECK, header, netlist, parameters))
    except spice.SpiceError as error:
        raise RunError(str(error)) from None
    return measure.load_wrdata(Path(folder) / "tune.txt", 2)


def corner_law(process, temperature):
    """Tuning law at a process and temperature, linear in temperature between the table's rows."""
    rows = sorted((temp, entry) for (name, temp), entry in LAWS.items() if name == process)
    if not rows:
        print(f"trim: no tuning law for process {process}, the typical one is used", file=sys.stderr)
        return TYPICAL
    if temperature <= rows[0][0]:
        return rows[0][1]
    if temperature >= rows[-1][0]:
        return rows[-1][1]
    for (cold, low), (hot, high) in zip(rows, rows[1:]):
        if cold <= temperature <= hot:
            share = (temperature - cold) / (hot - cold)
            itune = tuple(math.exp(math.log(a) + share * (math.log(b) - math.log(a)))
                          for a, b in zip(low.itune, high.itune))
            exponents = tuple(a + share * (b - a) for a, b in zip(low.exponents, high.exponents))
            return Law(itune, exponents)


def start(f_target, range_h, tuning=TYPICAL):
    """Log ITUNE and the local exponent at f_target, from a law given at the two anchors of range H."""
    # range L runs at a quarter of the frequency of range H
    position = math.log(f_target * (1 if range_h else 4) / ANCHORS[0]) / math.log(ANCHORS[1] / ANCHORS[0])
    low, high = (math.log(itune) for itune in tuning.itune)
    if position < 0:
        x = low + position * math.log(ANCHORS[1] / ANCHORS[0]) / tuning.exponents[0]
    elif position > 1:
        x = high + (position - 1) * math.log(ANCHORS[1] / ANCHORS[0]) / tuning.exponents[1]
    else:
        x = low + position * (high - low)
    share = min(max(position, 0), 1)
    return x, tuning.exponents[0] + share * (tuning.exponents[1] - tuning.exponents[0])


def clamp(x):
    return min(max(x, math.log(ITUNE_MIN)), math.log(ITUNE_MAX))


def next_point(points, target, exponent=EXPONENT):
    """Next log ITUNE and its expected log frequency, from the runs so far as (log I, log f, cycles)."""

    # short runs end before the amplitude settles, so once a full-length run exists it anchors the
    # step and the bracket, and the short runs lend only their slope
    longest = max(cycles for _, _, cycles in points)
    trusted = [point for point in points if point[2] == longest]
    below = [x for x, y, _ in trusted if y < target]
    above = [x for x, y, _ in trusted if y > target]
    low = max(below) if below else None
    high = min(above) if above else None
    x, y, _ = min(trusted, key=lambda point: abs(point[1] - target))

    # secant through the two nearest runs of one length, local slope kept within a sane band
    slope = exponent
    for length in sorted({cycles for _, _, cycles in points}, reverse=True):
        same = sorted((point for point in points if point[2] == length), key=lambda point: abs(point[1] - target))
        pairs = [(first, second) for first in same for second in same if first[0] < second[0]]
        if pairs:
            first, second = min(pairs, key=lambda pair: abs(pair[0][1] - target) + abs(pair[1][1] - target))
            slope = (second[1] - first[1]) / (second[0] - first[0])
            break
    slope = min(max(slope, SLOPE_MIN), SLOPE_MAX)
    step = min(max((target - y) / slope, -STEP_MAX), STEP_MAX)
    guess = clamp(x + step)

    # a secant that leaves the bracket is replaced by its midpoint
    if low is not None and high is not None and not low < guess < high:
        guess = (low + high) / 2
    return guess, y + slope * (guess - x)


def search(f_target, range_h, simulate_at, tuning=TYPICAL):
    """Secant on log f against log ITUNE, bracketed, ending on a settled full-length run within tolerance."""
    target = math.log(f_target)
    seed, exponent = start(f_target, range_h, tuning)
    x = clamp(seed)
    expected = target + exponent * (x - seed)
    cycles = SHORT_CYCLES
    history = []
    for run in range(RUNS):
        itune = math.exp(x)
        t, v1, v2 = simulate_at(run, itune, cycles, math.exp(expected))
        try:
            rate = measure.frequency(t, v1)
        except measure.MeasureError as problem:
            # a short run can end inside a dip of the start, so it is run again at full length
            if cycles >= LONG_CYCLES or run == RUNS - 1:
                raise
            print(f"trim: run{run} {problem}, run again at full length", file=sys.stderr, flush=True)
            cycles = LONG_CYCLES
            continue
        error = rate / f_target - 1
        print(f"run{run}_itune_ua = {itune * 1e6:.6g}", flush=True)
        print(f"run{run}_cycles = {rate * (t[-1] - t[0]):.6g}", flush=True)
        print(f"run{run}_f_khz = {rate / 1e3:.6g}", flush=True)

        if abs(error) <= TOLERANCE and cycles >= LONG_CYCLES:
            try:
                measure.settled(t, v1, AMPLITUDE_MIN, AMPLITUDE_MAX, STEADY_MAX)
                return itune, rate, t, v1, v2
            except measure.MeasureError as problem:
                # a slow amplitude loop gets one longer run at the same current
                if run == RUNS - 1 or cycles > LONG_CYCLES:
                    raise
                print(f"trim: run{run} {problem}, run again for longer", file=sys.stderr, flush=True)
                cycles = 2 * LONG_CYCLES
                expected = math.log(rate)
                continue
        history.append((x, math.log(rate), cycles))

        # the ends of the tuning range are hard limits
        if x >= math.log(ITUNE_MAX) - 1e-9 and rate < f_target:
            raise RunError(f"{rate / 1e3:.4g} kHz at the top of ITUNE, {f_target / 1e3:.4g} kHz asked")
        if x <= math.log(ITUNE_MIN) + 1e-9 and rate > f_target:
            raise RunError(f"{rate / 1e3:.4g} kHz at the bottom of ITUNE, {f_target / 1e3:.4g} kHz asked")

        # a short run inside the tolerance is repeated at full length where it stands
        if abs(error) <= TOLERANCE:
            expected = math.log(rate)
            cycles = LONG_CYCLES
        else:
            x, expected = next_point(history, target, exponent)

            # a small secant step is trusted to land, so it goes straight to full length
            if abs(error) <= STRAIGHT and abs(expected - target) < 1e-9:
                cycles = LONG_CYCLES
    raise RunError(f"no settled run within {TOLERANCE * 100:g} % of {f_target / 1e3:.4g} kHz after {RUNS} runs")


def transistors(vdd, f_target, range_h, points):
    header = Path(environment("HEADER"))
    netlist = Path(environment("NETLIST"))
    folder = Path(environment("DIR"))

    def simulate_at(run, itune, cycles, expected):
        parameters = {"vdd": vdd, "itune": itune, "range_h": range_h, "f_target": f_target,
                      "cycles": cycles, "points": points, "fexp": expected}
        return simulate(folder / f"run{run}", header, netlist, parameters)
    return simulate_at


def main(argv):
    if len(argv) != 2 or argv[1] not in ("quad", "thd"):
        print("usage: python3 benches/trim.py quad|thd", file=sys.stderr)
        return 2
    try:
        f_target = float(environment("F_TARGET"))
        range_h = int(float(environment("RANGE_H")))
        vdd = float(environment("VDD"))
        process = environment("PROCESS")
        temperature = environment("TEMP")
        try:
            temperature = float(temperature)
        except ValueError:
            temperature = math.nan
        if not math.isfinite(temperature):
            raise RunError(f"SIGNOFF_TEMP = {environment('TEMP')} is not a number")
        tuning = corner_law(process, temperature)
        # The THD needs 50 points in each measured cycle. At 50 a cycle of the expected frequency
        # a run that landed a little above it came one point short.
        points = 64
        itune, rate, t, v1, v2 = search(f_target, range_h, transistors(vdd, f_target, range_h, points), tuning)
        print(f"itune_ua = {itune * 1e6:.6g}")
        print(f"f_khz = {rate / 1e3:.6g}")
        print(f"f_err_pct = {100 * (rate / f_target - 1):.6g}")
        size, change = measure.settled(t, v1, AMPLITUDE_MIN, AMPLITUDE_MAX, STEADY_MAX)
        print(f"v1_mv = {size * 1e3:.6g}")
        print(f"steady_pct = {change * 100:.6g}")
        distortion = measure.harmonic_sizes(t, v1)
        for order in (2, 3, 4, 5):
            print(f"hd{order}_pct = {distortion[order]:.6g}")

        # the whole spectrum behind thd_pct stays beside the runs
        lines = [f"{order} {distortion[order]:.6g}" for order in range(1, len(distortion))]
        (Path(environment("DIR")) / "spectrum.txt").write_text("order pct\n" + "\n".join(lines) + "\n")
        if argv[1] == "quad":
            for name, value in measure.quadrature(t, v1, v2).items():
                print(f"{name} = {value:.6g}")
        print(f"thd_pct = {measure.thd(t, v1):.6g}")
    except (RunError, measure.MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
