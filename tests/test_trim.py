import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from sine.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("trim", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim)

LEVEL = 0.8


def kinked(knee=12e-6, below=0.35, above=1.1, at_knee=600e3):
    """Frequency against ITUNE with a slope that changes threefold at a knee, as across the slices."""
    def rate(itune):
        slope = below if itune < knee else above
        return at_knee * (itune / knee) ** slope
    return rate


class Oscillator:
    """Stands in for the transistor run, so the search can be followed run by run."""

    def __init__(self, law, size=0.1, growth=0.0, points=40):
        self.law = law
        self.size = size
        self.growth = growth
        self.points = points
        self.runs = []
        self.held = []

    def __call__(self, run, itune, cycles, expected):
        rate = self.law(itune)
        self.runs.append((itune, cycles, rate))

        # the run lasts cycles of the expected frequency, as the deck does
        length = cycles / expected
        count = int(length * rate * self.points)
        t = np.linspace(0, length, count)
        self.held.append(rate * length)

        # any drift happens over the last tenth of the run
        scale = 1 + self.growth * np.clip(10 * t / length - 9, 0, 1)
        v1 = LEVEL + self.size * scale * np.sin(2 * np.pi * rate * t)
        v2 = LEVEL + self.size * np.sin(2 * np.pi * rate * t - np.pi / 2)
        return t, v1, v2


@pytest.mark.parametrize("f_target,range_h", [(800e3, 1), (200e3, 1), (50e3, 0), (200e3, 0), (430e3, 1)])
@pytest.mark.parametrize("knee", [3e-6, 12e-6])
def test_search_lands_within_tolerance(f_target, range_h, knee):
    oscillator = Oscillator(kinked(knee=knee, at_knee=600e3 * (1 if range_h else 0.25) * (knee / 12e-6) ** 0.6))
    itune, rate, t, v1, v2 = trim.search(f_target, range_h, oscillator)
    assert abs(rate / f_target - 1) <= 0.01
    assert rate == pytest.approx(oscillator.law(itune), rel=1e-3)
    assert len(oscillator.runs) <= 6
    assert oscillator.runs[-1][1] == trim.LONG_CYCLES
    assert trim.ITUNE_MIN <= itune <= trim.ITUNE_MAX


def test_search_counts_cycles_of_the_measured_frequency():
    # a law 1.6 times off the typical one still gives every long run close to its full count
    oscillator = Oscillator(lambda itune: 1.6 * kinked()(itune))
    trim.search(800e3, 1, oscillator)
    for (itune, cycles, rate), held in zip(oscillator.runs, oscillator.held):
        if cycles == trim.LONG_CYCLES:
            assert held == pytest.approx(cycles, rel=0.05)
    assert oscillator.runs[-1][1] == trim.LONG_CYCLES


@pytest.mark.parametrize("scale,reason", [(0.3, "top"), (8.0, "bottom")])
def test_search_refuses_a_target_out_of_range(scale, reason):
    oscillator = Oscillator(lambda itune: scale * kinked()(itune))
    with pytest.raises(trim.RunError, match=reason):
        trim.search(800e3 if scale < 1 else 50e3, 1 if scale < 1 else 0, oscillator)
    assert len(oscillator.runs) <= 6


@pytest.mark.parametrize("size", [0.07, 0.13])
def test_search_refuses_an_amplitude_out_of_band(size):
    oscillator = Oscillator(kinked(), size=size)
    with pytest.raises(MeasureError, match="amplitude"):
        trim.search(800e3, 1, oscillator)


@pytest.mark.parametrize("growth", [-0.1, 0.1])
def test_search_refuses_an_unsettled_amplitude(growth):
    oscillator = Oscillator(kinked(), growth=growth)
    with pytest.raises(MeasureError, match="changes"):
        trim.search(800e3, 1, oscillator)

    # one longer run at the landed current before it gives up
    assert oscillator.runs[-1][1] == 2 * trim.LONG_CYCLES
    assert oscillator.runs[-1][0] == oscillator.runs[-2][0]


def test_next_point_stays_inside_the_bracket():
    target = math.log(800e3)
    history = [(math.log(10e-6), math.log(570e3), 400), (math.log(20e-6), math.log(990e3), 400)]
    guess, expected = trim.next_point(history, target)
    assert math.log(10e-6) < guess < math.log(20e-6)

    # a secant thrown outside by a flat pair is replaced by the midpoint
    history = [(math.log(10e-6), math.log(570e3), 400), (math.log(10.1e-6), math.log(571e3), 400),
               (math.log(20e-6), math.log(990e3), 400)]
    guess, _ = trim.next_point(history, target)
    assert math.log(10.1e-6) < guess < math.log(20e-6)


def test_next_point_anchors_on_the_long_run():
    # two short runs give the slope, the long run at the same current as the second gives the level
    target = math.log(200e3)
    x0, x1 = math.log(0.84e-6), math.log(1.04e-6)
    history = [(x0, math.log(178e3), 150), (x1, math.log(198.7e3), 150), (x1, math.log(195e3), 400)]
    guess, expected = trim.next_point(history, target)
    slope = math.log(198.7 / 178) / (x1 - x0)
    assert guess == pytest.approx(x1 + math.log(200 / 195) / slope, abs=1e-9)
    assert expected == pytest.approx(target, abs=1e-9)


class Lagging(Oscillator):
    """Short runs read a frequency 2 % high, as an amplitude that has not settled does."""

    def __call__(self, run, itune, cycles, expected):
        scale = 1.02 if cycles < trim.LONG_CYCLES else 1.0
        law = self.law
        self.law = lambda current: scale * law(current)
        try:
            return super().__call__(run, itune, cycles, expected)
        finally:
            self.law = law


@pytest.mark.parametrize("f_target", [200e3, 204e3, 800e3])
def test_search_recovers_from_biased_short_runs(f_target):
    oscillator = Lagging(kinked(knee=3e-6, at_knee=150e3))
    itune, rate, *_ = trim.search(f_target, 1, oscillator)
    assert abs(rate / f_target - 1) <= 0.01
    assert len(oscillator.runs) <= 6



def dip(t, v, end):
    """Amplitude down to a hundredth from 40 % of the run to end, as after a collapse at the start."""
    return LEVEL + (v - LEVEL) * np.where((t > 0.4 * t[-1]) & (t < end * t[-1]), 0.01, 1.0)


class Dipping(Oscillator):
    """Short runs end while the amplitude regrows, so they lose cycles; full-length runs do not."""

    every = False

    def __call__(self, run, itune, cycles, expected):
        t, v1, v2 = super().__call__(run, itune, cycles, expected)
        if self.every:
            v1 = dip(t, v1, 0.97)
        elif cycles < trim.LONG_CYCLES:
            v1 = dip(t, v1, 0.9)
        return t, v1, v2


def test_search_runs_a_dipping_short_run_again_at_full_length():
    oscillator = Dipping(kinked())
    itune, rate, *_ = trim.search(200e3, 1, oscillator)
    assert abs(rate / 200e3 - 1) <= 0.01
    assert oscillator.runs[0][1] == trim.SHORT_CYCLES
    assert oscillator.runs[1][1] == trim.LONG_CYCLES
    assert oscillator.runs[1][0] == oscillator.runs[0][0]


def test_search_gives_up_when_full_length_runs_dip_too():
    oscillator = Dipping(kinked())
    oscillator.every = True
    with pytest.raises(MeasureError):
        trim.search(200e3, 1, oscillator)
    assert [cycles for _, cycles, _ in oscillator.runs] == [trim.SHORT_CYCLES, trim.LONG_CYCLES]


# tuning law by corner

def power(itune_at, exponent, f_at=800e3):
    """Frequency against ITUNE as one power law through f_at."""
    return lambda itune: f_at * (itune / itune_at) ** exponent


@pytest.mark.parametrize("f_target,range_h,itune,exponent", [
    (200e3, 1, 1e-6, 0.6),
    (800e3, 1, 9e-6, 0.8),
    (400e3, 1, 3e-6, 0.7),
    (100e3, 1, 1e-6 * 0.5 ** (1 / 0.6), 0.6),
    (1600e3, 1, 9e-6 * 2 ** (1 / 0.8), 0.8),
    (50e3, 0, 1e-6, 0.6),
    (200e3, 0, 9e-6, 0.8),
])
def test_start_follows_the_law_between_and_beyond_its_anchors(f_target, range_h, itune, exponent):
    tuning = trim.Law((1e-6, 9e-6), (0.6, 0.8))
    x, slope = trim.start(f_target, range_h, tuning)
    assert math.exp(x) == pytest.approx(itune, rel=1e-9)
    assert slope == pytest.approx(exponent, rel=1e-9)


@pytest.mark.parametrize("f_target,range_h", [(50e3, 0), (200e3, 0), (150e3, 1), (200e3, 1), (800e3, 1), (1.2e6, 1)])
def test_typical_law_is_the_old_power_law(f_target, range_h):
    x, slope = trim.start(f_target, range_h)
    scale = 1 if range_h else 0.25
    assert math.exp(x) == pytest.approx(trim.I_REF * (f_target / (trim.F_REF * scale)) ** (1 / trim.EXPONENT), rel=1e-9)
    assert slope == trim.EXPONENT


def test_corner_law_reads_the_table():
    assert trim.corner_law("ss", 0) == trim.LAWS[("ss", 0)]
    assert trim.corner_law("ff", 85) == trim.LAWS[("ff", 85)]
    assert trim.corner_law("tt", 27) == trim.LAWS[("tt", 27)]

    # the slow corners need more current than typical, the fast ones less, at both anchors
    for anchor in (0, 1):
        typical = trim.LAWS[("tt", 27)].itune[anchor]
        for temperature in (0, 85):
            assert trim.LAWS[("ss", temperature)].itune[anchor] > 1.2 * typical
            assert trim.LAWS[("ff", temperature)].itune[anchor] < typical


@pytest.mark.parametrize("order", [1, -1])
def test_corner_law_between_temperatures(monkeypatch, order):
    cold = trim.Law((1e-6, 16e-6), (0.6, 0.8))
    hot = trim.Law((4e-6, 4e-6), (0.5, 0.9))
    rows = [(("ss", 0), cold), (("ss", 80), hot)][::order]
    monkeypatch.setattr(trim, "LAWS", dict(rows))
    middle = trim.corner_law("ss", 40)
    assert middle.itune == pytest.approx((2e-6, 8e-6), rel=1e-9)
    assert middle.exponents == pytest.approx((0.55, 0.85), rel=1e-9)

    # held at the ends of the table, and one row serves every temperature
    assert trim.corner_law("ss", -40) == cold
    assert trim.corner_law("ss", 125) == hot
    monkeypatch.setattr(trim, "LAWS", {("tt", 27): cold})
    assert trim.corner_law("tt", 85) == cold


def test_unknown_process_falls_back_to_the_typical_law(capsys):
    assert trim.corner_law("sf", 27) is trim.TYPICAL
    assert "no tuning law for process sf" in capsys.readouterr().err


@pytest.mark.parametrize("missing,temperature", [("PROCESS", "27"), ("TEMP", "27"), (None, "hot"), (None, "nan")])
def test_bench_refuses_a_missing_or_garbled_corner(monkeypatch, capsys, tmp_path, missing, temperature):
    values = {"F_TARGET": "800e3", "RANGE_H": "1", "VDD": "1.8", "PROCESS": "tt", "TEMP": temperature,
              "HEADER": str(tmp_path / "header.spice"), "NETLIST": str(tmp_path / "cells.spice"),
              "DIR": str(tmp_path)}
    for name, value in values.items():
        if name == missing:
            monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
        else:
            monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setattr(trim, "simulate", lambda *arguments: pytest.fail("simulated without a corner"))
    assert trim.main(["trim.py", "quad"]) == 1
    error = capsys.readouterr().err
    assert (f"SIGNOFF_{missing} is not set" if missing else f"SIGNOFF_TEMP = {temperature} is not a number") in error


def test_corner_law_lands_the_nominal_trim_in_two_runs():
    tuning = trim.LAWS[("ss", 0)]
    landing = tuning.itune[1]
    oscillator = Oscillator(power(landing, 0.8))
    itune, rate, *_ = trim.search(800e3, 1, oscillator, tuning)
    assert [(current, cycles) for current, cycles, _ in oscillator.runs] == [
        (pytest.approx(landing, rel=1e-9), trim.SHORT_CYCLES), (pytest.approx(landing, rel=1e-9), trim.LONG_CYCLES)]

    # the typical law starts at 10.5 uA, 35 % low in frequency, and needs more runs
    typical = Oscillator(power(landing, 0.8))
    trim.search(800e3, 1, typical)
    assert len(typical.runs) > 2


@pytest.mark.parametrize("shift", [0.96, 1.04])
def test_small_step_goes_straight_to_full_length(shift):
    # mismatch moves the frequency 4 % either way, and one step of the table's exponent lands
    tuning = trim.Law((1e-6, 10e-6), (0.6, 0.8))
    oscillator = Oscillator(lambda itune: shift * power(10e-6, 0.8)(itune))
    itune, rate, *_ = trim.search(800e3, 1, oscillator, tuning)
    assert [cycles for _, cycles, _ in oscillator.runs] == [trim.SHORT_CYCLES, trim.LONG_CYCLES]
    assert itune == pytest.approx(10e-6 * shift ** (-1 / 0.8), rel=1e-5)
    assert rate == pytest.approx(800e3, rel=1e-5)


@pytest.mark.parametrize("shift", [0.9, 1.1])
def test_large_step_takes_another_short_run(shift):
    tuning = trim.Law((1e-6, 10e-6), (0.6, 0.8))
    oscillator = Oscillator(lambda itune: shift * power(10e-6, 0.6)(itune))
    itune, rate, *_ = trim.search(800e3, 1, oscillator, tuning)
    assert abs(rate / 800e3 - 1) <= trim.TOLERANCE
    assert [cycles for _, cycles, _ in oscillator.runs] == [trim.SHORT_CYCLES, trim.SHORT_CYCLES, trim.LONG_CYCLES]


@pytest.mark.parametrize("shift", [0.955, 1.045])
def test_full_length_step_that_misses_is_stepped_again(shift):
    # the table says 0.8 where the oscillator has 0.45, so the first full-length run falls short
    tuning = trim.Law((1e-6, 10e-6), (0.6, 0.8))
    oscillator = Oscillator(lambda itune: shift * power(10e-6, 0.45)(itune))
    itune, rate, *_ = trim.search(800e3, 1, oscillator, tuning)
    assert abs(rate / 800e3 - 1) <= trim.TOLERANCE
    cycles = [cycles for _, cycles, _ in oscillator.runs]
    assert cycles[:2] == [trim.SHORT_CYCLES, trim.LONG_CYCLES]
    assert cycles[-1] == trim.LONG_CYCLES and len(cycles) <= 4
