import math

import numpy as np
import pytest

from sine import measure
from sine.measure import MeasureError
from tests.test_measure import LEVEL, call, run, timebase, tone, write

RATE = 800e3


def pair(lead=90.0, hd2=0.0, hd3=0.0, sizes=(0.1, 0.1), cycles=40):
    """v1 leading v2 by lead, with harmonics of v1 in the cosine phase of its own fundamental."""
    t = timebase(RATE, cycles)
    angle = 2 * np.pi * RATE * t + np.radians(lead)
    first = LEVEL + sizes[0] * (np.sin(angle) + hd2 * np.cos(2 * angle) + hd3 * np.sin(3 * angle))
    second = tone(t, RATE, size=sizes[1])
    return t, first, second


def test_quadrature_of_clean_sines():
    figures = measure.quadrature(*pair(lead=88.5))
    assert figures["phase_cross_deg"] == pytest.approx(88.5, abs=0.02)
    assert figures["phase_fund_deg"] == pytest.approx(88.5, abs=0.01)
    assert figures["phase_err_deg"] == pytest.approx(1.5, abs=0.02)
    assert figures["ratio"] == pytest.approx(1, rel=1e-3)


# hd2 in the cosine phase advances the mid-level crossing of v1 by about 2 hd2 radians, so the
# crossing and the fundamental disagree by a known amount, one way or the other

def test_crossing_error_is_the_larger():
    hd2 = -0.0175
    figures = measure.quadrature(*pair(lead=90.0, hd2=hd2))
    assert figures["phase_fund_err_deg"] == pytest.approx(0, abs=0.01)
    assert figures["phase_cross_deg"] == pytest.approx(90 + math.degrees(2 * hd2), abs=0.05)
    assert figures["phase_err_deg"] == figures["phase_cross_err_deg"]


def test_fundamental_error_is_the_larger():
    hd2 = 0.0175
    figures = measure.quadrature(*pair(lead=88.0, hd2=hd2))
    assert figures["phase_fund_err_deg"] == pytest.approx(2.0, abs=0.01)
    assert figures["phase_cross_err_deg"] == pytest.approx(0, abs=0.05)
    assert figures["phase_err_deg"] == figures["phase_fund_err_deg"]


def test_swapped_outputs_read_as_lagging():
    t, first, second = pair(lead=90.0)
    figures = measure.quadrature(t, second, first)
    assert figures["phase_cross_deg"] == pytest.approx(-90, abs=0.02)
    assert figures["phase_err_deg"] == pytest.approx(180, abs=0.02)


@pytest.mark.parametrize("sizes", [(0.1, 0.08), (0.08, 0.1)])
def test_ratio_in_both_orders(sizes):
    figures = measure.quadrature(*pair(sizes=sizes))
    assert figures["ratio"] == pytest.approx(sizes[0] / sizes[1], rel=1e-3)


def test_quadrature_refuses_truncated():
    with pytest.raises(MeasureError):
        measure.quadrature(*pair(cycles=15))


def test_quadrature_refuses_a_garbled_sample():
    t, first, second = pair()
    first[len(t) // 2] = np.nan
    with pytest.raises(MeasureError):
        measure.quadrature(t, first, second)


def test_harmonic_sizes():
    t, first, _ = pair(hd2=0.024, hd3=0.012)
    sizes = measure.harmonic_sizes(t, first)
    assert sizes[1] == pytest.approx(100)
    assert sizes[2] == pytest.approx(2.4, abs=0.01)
    assert sizes[3] == pytest.approx(1.2, abs=0.01)
    assert max(sizes[4:]) < 0.01
    assert measure.thd(t, first) == pytest.approx(math.hypot(2.4, 1.2), abs=0.01)


@pytest.mark.parametrize("size", [0.1, 0.081, 0.119])
def test_settled(size):
    t, first, _ = pair(sizes=(size, 0.1))
    found, change = measure.settled(t, first, 0.08, 0.12, 0.02)
    assert found == pytest.approx(size, rel=1e-3)
    assert change == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("size", [0.079, 0.121])
def test_settled_refuses_the_amplitude(size):
    t, first, _ = pair(sizes=(size, 0.1))
    with pytest.raises(MeasureError, match="amplitude"):
        measure.settled(t, first, 0.08, 0.12, 0.02)


@pytest.mark.parametrize("growth", [-1, 1])
def test_settled_refuses_a_drift(growth):
    t = timebase(RATE, 60)
    v = LEVEL + 0.1 * np.exp(growth * t * RATE / 200) * np.sin(2 * np.pi * RATE * t)
    with pytest.raises(MeasureError, match="changes"):
        measure.settled(t, v, 0.05, 0.5, 0.02)


def test_cli_quad(tmp_path):
    t, first, second = pair(lead=91.0, hd2=0.01, sizes=(0.1, 0.09))
    code, figures, _ = run("quad", write(tmp_path / "quad.txt", t, first, second))
    assert code == 0
    assert figures["f_khz"] == pytest.approx(800, rel=1e-4)
    assert figures["phase_fund_deg"] == pytest.approx(91, abs=0.01)
    assert figures["phase_err_deg"] == max(figures["phase_cross_err_deg"], figures["phase_fund_err_deg"])
    assert figures["ratio"] == pytest.approx(0.1 / 0.09, rel=1e-3)
    assert figures["thd_pct"] == pytest.approx(1.0, abs=0.01)


def test_cli_quad_refuses_an_amplitude_out_of_band(tmp_path):
    t, first, second = pair(sizes=(0.13, 0.1))
    code, figures, reason = call("quad", write(tmp_path / "quad.txt", t, first, second))
    assert code != 0 and "phase_err_deg" not in figures and "amplitude" in reason
