import math

import numpy as np
import pytest

from sine import measure
from sine.measure import MeasureError
from tests.test_measure import LEVEL, call, run, stepped, timebase, tone, write


def bumped(rate, cycles, rise=30, peak=0.5, decay=20.0, final=0.1):
    """Envelope that rises at cycle rise, overshoots by peak and decays with a known time."""
    t = timebase(rate, cycles)
    n = t * rate
    grow = 1 / (1 + np.exp(-(n - rise) / 2))
    size = final * grow * (1 + peak * np.exp(-np.clip(n - rise, 0, None) / decay))
    return t, LEVEL + size * np.sin(2 * np.pi * rate * t), size


# overshoot

@pytest.mark.parametrize("peak", [0.0, 0.3, 0.8])
def test_overshoot(peak):
    rate = 200e3
    t, v, size = bumped(rate, 300, peak=peak)
    assert measure.overshoot(t, v) == pytest.approx(size.max() / 0.1, rel=0.01)


def test_overshoot_against_given_final():
    rate = 200e3
    t, v, _ = bumped(rate, 300, peak=0.0)
    assert measure.overshoot(t, v, final=0.05) == pytest.approx(2, rel=0.01)
    with pytest.raises(MeasureError):
        measure.overshoot(t, v, final=0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_cli_overshoot_takes_the_larger(tmp_path, order):
    rate = 200e3
    t, big, big_size = bumped(rate, 300, peak=0.6)
    _, small, small_size = bumped(rate, 300, peak=0.2)
    ramp = np.clip(t * rate / 2, 0, 1) * 1.8
    first, second = (big, small) if order > 0 else (small, big)
    second = LEVEL + np.interp(t - 0.25 / rate, t, second - LEVEL)
    code, figures, reason = call("osc", write(tmp_path / "osc.txt", t, first, second, ramp, 0 * t + 0.05))
    assert code == 0, reason
    larger = figures["overshoot_v1"] if order > 0 else figures["overshoot_v2"]
    smaller = figures["overshoot_v2"] if order > 0 else figures["overshoot_v1"]
    assert larger == pytest.approx(big_size.max() / 0.1, rel=0.01)
    assert smaller == pytest.approx(small_size.max() / 0.1, rel=0.01)
    assert figures["overshoot"] == larger


# settling

def settle_time(size, t, rate, band=0.1, final=0.1):
    outside = np.flatnonzero(np.abs(size / final - 1) > band)
    return t[outside[-1]] * rate


@pytest.mark.parametrize("peak,decay", [(0.0, 20.0), (0.5, 20.0), (0.5, 40.0), (0.9, 10.0)])
def test_cycles_settle(peak, decay):
    rate = 200e3
    t, v, size = bumped(rate, 400, peak=peak, decay=decay)
    expected = settle_time(size, t, rate)
    assert measure.cycles_settle(t, v, 0.0) == pytest.approx(expected, abs=0.6)


def test_cycles_settle_counts_from_the_start():
    rate = 200e3
    t, v, size = bumped(rate, 400, peak=0.5)
    expected = settle_time(size, t, rate)
    assert measure.cycles_settle(t, v, 10 / rate) == pytest.approx(expected - 10, abs=0.6)


def test_cycles_settle_catches_a_late_dip():
    # settled early, then a dip of 15 % around cycle 200 that ends the settling there
    rate = 200e3
    t = timebase(rate, 400)
    n = t * rate
    size = 0.1 * (1 - 0.15 * np.exp(-((n - 200) / 8) ** 2)) / (1 + np.exp(-(n - 20) / 2))
    v = LEVEL + size * np.sin(2 * np.pi * n)
    found = measure.cycles_settle(t, v, 0.0)
    assert 200 < found < 215


def test_cycles_settle_with_a_wider_band():
    rate = 200e3
    t, v, size = bumped(rate, 400, peak=0.5)
    assert measure.cycles_settle(t, v, 0.0, band=0.3) == pytest.approx(settle_time(size, t, rate, 0.3), abs=0.6)
    assert measure.cycles_settle(t, v, 0.0, band=0.3) < measure.cycles_settle(t, v, 0.0)


def test_cycles_settle_refuses_an_unsettled_end():
    rate = 200e3
    t = timebase(rate, 200)
    v = LEVEL + 0.1 * np.exp(t * rate / 60) * np.sin(2 * np.pi * rate * t)
    with pytest.raises(MeasureError):
        measure.cycles_settle(t, v, 0.0, final=0.1)


# phase of the fundamentals

def distorted(t, rate, lead, hd2=0.0, hd3=0.0, size=0.1):
    angle = 2 * np.pi * rate * t + np.radians(lead)
    return LEVEL + size * (np.sin(angle) + hd2 * np.cos(2 * angle) + hd3 * np.sin(3 * angle))


@pytest.mark.parametrize("lead", [90.0, -90.0, 88.0, -91.5, 10.0])
def test_fundamental_phase(lead):
    rate = 800e3
    t = timebase(rate, 40)
    first, second = distorted(t, rate, lead), distorted(t, rate, 0.0)
    assert measure.fundamental_phase(t, first, second) == pytest.approx(lead, abs=0.01)
    assert measure.fundamental_phase(t, second, first) == pytest.approx(-lead, abs=0.01)


def test_fundamental_phase_ignores_harmonics_that_move_crossings():
    rate = 800e3
    t = timebase(rate, 40)
    first = distorted(t, rate, 90.0, hd2=0.024, hd3=0.012)
    second = distorted(t, rate, 0.0, hd2=0.01)
    crossing = measure.phase(t, first, second)
    assert abs(crossing - 90) > 0.5
    assert measure.fundamental_phase(t, first, second) == pytest.approx(90, abs=0.01)


def test_fundamental_phase_refuses_a_flat_second():
    rate = 800e3
    t = timebase(rate, 40)
    with pytest.raises(MeasureError):
        measure.fundamental_phase(t, tone(t, rate), np.full(len(t), LEVEL))


def test_fundamental_phase_refuses_another_frequency():
    rate = 800e3
    t = timebase(rate, 40)
    with pytest.raises(MeasureError):
        measure.fundamental_phase(t, tone(t, rate), tone(t, 1.5 * rate))


def test_fundamental_phase_refuses_truncated():
    rate = 800e3
    t = timebase(rate, 15)
    with pytest.raises(MeasureError):
        measure.fundamental_phase(t, tone(t, rate, lead=90), tone(t, rate))


def test_fundamental_phase_of_unequal_cycles_in_both_orders():
    count = 22
    periods = np.full(count, 1 / 500e3)
    for order in (1, -1):
        leads = np.linspace(86, 94, count)[::order]
        t, v1, v2 = stepped(periods, np.full(count, 0.1), leads)
        assert measure.fundamental_phase(t, v1, v2) == pytest.approx(np.mean(leads[1:-1]), abs=0.05)


# range changes

def switched(recover=(30, 60), rates=(700e3, 175e3), spans=(200, 200, 200), dip=0.5, size=0.1):
    """H, then L, then H again; after each change v1 dips and recovers over a known count."""
    times, first, pins = [], [], []
    begin = 0.0
    order = [(rates[0], 1.8), (rates[1], 0.0), (rates[0], 1.8)]
    for number, ((rate, level), span) in enumerate(zip(order, spans)):
        t = begin + timebase(rate, span)[:-1]
        n = (t - begin) * rate
        envelope = np.ones_like(n)
        if number:
            envelope = 1 - dip * np.exp(-n / (recover[number - 1] / math.log(dip / 0.1)))
        times.append(t)
        first.append(LEVEL + size * envelope * np.sin(2 * np.pi * n))
        pins.append(np.full(len(t), level))
        begin = t[-1] + (t[-1] - t[-2])
    return np.concatenate(times), np.concatenate(first), np.concatenate(pins)


def test_range_changes():
    t, _, pin = switched()
    found = measure.range_changes(t, pin)
    assert [high for _, high in found] == [0, 1]
    assert found[0][0] == pytest.approx(200 / 700e3, rel=1e-3)
    assert found[1][0] == pytest.approx(200 / 700e3 + 200 / 175e3, rel=1e-3)


def test_range_changes_refuses_a_fixed_pin():
    t, _, pin = switched()
    with pytest.raises(MeasureError):
        measure.range_changes(t, np.full(len(t), 1.8))


@pytest.mark.parametrize("recover", [(30, 60), (60, 30)])
def test_cli_rangeswitch(tmp_path, recover):
    t, v1, pin = switched(recover=recover)
    code, figures, reason = run("rangeswitch", write(tmp_path / "switch.txt", t, v1, pin))
    assert code == 0, reason
    assert figures["to_l_cycles"] == pytest.approx(recover[0], abs=1.5)
    assert figures["to_h_cycles"] == pytest.approx(recover[1], abs=1.5)
    assert figures["cycles_recover"] == pytest.approx(max(recover), abs=1.5)
    assert figures["to_l_v1_mv"] == pytest.approx(100, rel=0.01)


def test_cli_rangeswitch_refuses_one_change(tmp_path):
    t, v1, pin = switched()
    pin[pin < 1] = 1.8
    code, figures, reason = call("rangeswitch", write(tmp_path / "switch.txt", t, v1, pin))
    assert code != 0 and "cycles_recover" not in figures and "change" in reason


def test_cli_rangeswitch_refuses_an_unsettled_segment(tmp_path):
    t, v1, pin = switched(recover=(30, 300), spans=(200, 200, 200))
    code, figures, reason = call("rangeswitch", write(tmp_path / "switch.txt", t, v1, pin))
    assert code != 0 and "cycles_recover" not in figures
