import contextlib
import io
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sine import measure
from sine.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LEVEL = 0.85


def timebase(rate, cycles, points=200, seed=1):
    # uneven steps, as ngspice writes them
    count = int(cycles * points)
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate([[0.0], np.cumsum(steps)]) * (cycles / rate) / steps.sum()


def tone(t, rate, size=0.1, lead=0.0, offset=LEVEL):
    return offset + size * np.sin(2 * np.pi * rate * t + np.radians(lead))


def stepped(periods, sizes, leads=None, points=200):
    """Whole cycles with their own period, size and lead, v2 lagging v1 by each lead."""
    leads = np.zeros(len(periods)) if leads is None else leads
    times, first, second = [], [], []
    begin = 0.0
    for period, size, lead in zip(periods, sizes, leads):
        t = begin + np.arange(points) * period / points
        angle = 2 * np.pi * (t - begin) / period
        times.append(t)
        first.append(LEVEL + size * np.sin(angle))
        second.append(LEVEL + 0.1 * np.sin(angle - np.radians(lead)))
        begin += period
    return np.concatenate(times), np.concatenate(first), np.concatenate(second)


def write(path, t, *vectors, header=False):
    lines = []
    if header:
        lines.append(" ".join(f"time v({index})" for index in range(len(vectors))))
    for row in range(len(t)):
        lines.append(" ".join(f"{t[row]:.10e} {vector[row]:.10e}" for vector in vectors))
    path.write_text("\n".join(lines) + "\n")
    return path


def printed(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def run(*arguments):
    done = subprocess.run([sys.executable, "-m", "sine.measure", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    return done.returncode, printed(done.stdout), done.stderr


def call(*arguments):
    """As run, through the same main in this process, which saves the import of numpy and scipy."""
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        code = measure.main(list(map(str, arguments)))
    return code, printed(output.getvalue()), errors.getvalue()


# frequency, phase, amplitude

@pytest.mark.parametrize("rate", [50e3, 800e3])
def test_frequency(rate):
    t = timebase(rate, 40)
    assert measure.frequency(t, tone(t, rate)) == pytest.approx(rate, rel=1e-5)


def test_frequency_ignores_noise_at_the_level():
    rate = 200e3
    t = timebase(rate, 40, points=400)
    noise = 0.002 * np.random.default_rng(3).standard_normal(len(t))
    assert measure.frequency(t, tone(t, rate) + noise) == pytest.approx(rate, rel=2e-3)


@pytest.mark.parametrize("lead", [90.0, -90.0, 87.5, -92.5, 3.0, 179.0])
def test_phase(lead):
    rate = 800e3
    t = timebase(rate, 40)
    assert measure.phase(t, tone(t, rate, lead=lead), tone(t, rate)) == pytest.approx(lead, abs=0.02)
    assert measure.phase(t, tone(t, rate), tone(t, rate, lead=lead)) == pytest.approx(-lead, abs=0.02)


def test_amplitude():
    rate = 200e3
    t = timebase(rate, 40)
    assert measure.amplitude(t, tone(t, rate, size=0.1)) == pytest.approx(0.1, rel=1e-4)
    assert measure.amplitude(t, tone(t, rate, size=0.05, offset=0.35)) == pytest.approx(0.05, rel=1e-4)


def test_amplitude_on_coarse_steps():
    rate = 200e3
    t = timebase(rate, 40, points=24)
    assert measure.amplitude(t, tone(t, rate, size=0.1)) == pytest.approx(0.1, rel=2e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_means_of_unequal_cycles(order):
    # the first and last cycles have no crossing on both sides, so cycles 1 to 20 are measured
    count = 22
    periods = (1 + np.linspace(-0.05, 0.15, count)[::order]) / 500e3
    sizes = np.linspace(0.09, 0.12, count)[::order]
    leads = np.linspace(85, 97, count)[::order]
    t, v1, v2 = stepped(periods, sizes, leads)
    assert measure.frequency(t, v1) == pytest.approx(1 / np.mean(periods[1:-1]), rel=1e-6)
    assert measure.amplitude(t, v1) == pytest.approx(np.mean(sizes[1:-1]), rel=1e-4)
    assert measure.phase(t, v1, v2) == pytest.approx(np.mean(leads[1:-1]), abs=0.01)


# start-up

def envelope(t, rate, start, final=0.1):
    # exponential growth that settles, 90 % at middle + tau ln 9
    middle, tau = start + 40 / rate, 4 / rate
    size = final / (1 + np.exp(-(t - middle) / tau))
    expected = (middle + tau * math.log(9) - start) * rate
    return LEVEL + size * np.sin(2 * np.pi * rate * t), expected


def test_cycles90():
    rate = 200e3
    start = 5 / rate
    t = timebase(rate, 150)
    v, expected = envelope(t, rate, start)
    assert expected == pytest.approx(48.789, abs=1e-3)
    assert measure.cycles90(t, v, start) == pytest.approx(expected, abs=0.2)
    assert measure.cycles90(t, v, start + 10 / rate) == pytest.approx(expected - 10, abs=0.2)


def test_cycles90_moves_with_the_envelope():
    rate = 200e3
    t = timebase(rate, 150)
    v, expected = envelope(t, rate, 0.0)
    later = measure.cycles90(t + 0.3 / rate, v, 0.0)
    assert later - measure.cycles90(t, v, 0.0) == pytest.approx(0.3, abs=0.02)


def test_cycles90_against_given_final():
    rate = 200e3
    t = timebase(rate, 150)
    v, _ = envelope(t, rate, 0.0)
    assert measure.cycles90(t, v, 0.0, final=0.05) < measure.cycles90(t, v, 0.0) - 5
    with pytest.raises(MeasureError):
        measure.cycles90(t, v, 0.0, final=0.2)


def test_cycles90_within_the_first_cycle():
    # a record that starts at full swing reaches 90 % in its first whole cycle, which runs
    # from the second rising crossing to the third because the first one is not armed
    rate = 200e3
    t = timebase(rate, 40)
    v = tone(t, rate)
    assert measure.cycles90(t, v, 0.0) == pytest.approx(1.5, abs=0.02)


def test_cycles90_refuses_a_start_after_the_rise():
    rate = 200e3
    t = timebase(rate, 150)
    v, _ = envelope(t, rate, 0.0)
    with pytest.raises(MeasureError):
        measure.cycles90(t, v, 100 / rate)


# distortion and settling

def test_thd():
    rate = 200e3
    t = timebase(rate, 40)
    angle = 2 * np.pi * rate * t
    v = LEVEL + 0.1 * np.sin(angle) + 0.001 * np.sin(2 * angle + 0.4) + 0.0005 * np.sin(3 * angle - 1.1)
    assert measure.thd(t, v) == pytest.approx(100 * math.hypot(0.01, 0.005), abs=0.01)
    assert measure.thd(t, tone(t, rate)) < 0.01


def test_thd_ignores_harmonics_outside_the_set():
    rate = 200e3
    t = timebase(rate, 40)
    angle = 2 * np.pi * rate * t
    v = LEVEL + 0.1 * np.sin(angle) + 0.002 * np.sin(3 * angle)
    assert measure.thd(t, v) == pytest.approx(2.0, abs=0.01)
    assert measure.thd(t, v, harmonics=[2]) < 0.01


def test_thd_needs_enough_points():
    rate = 200e3
    t = timebase(rate, 40, points=30)
    with pytest.raises(MeasureError):
        measure.thd(t, tone(t, rate))


@pytest.mark.parametrize("growth", [-1, 1])
def test_steady(growth):
    rate = 200e3
    t = timebase(rate, 60)
    tau = 200 / rate
    v = LEVEL + 0.1 * np.exp(growth * t / tau) * np.sin(2 * np.pi * rate * t)
    expected = growth * 19 / 200
    assert measure.steady(t, v) == pytest.approx(expected, rel=0.05)
    assert measure.steady(t, tone(t, rate)) == pytest.approx(0, abs=1e-4)


# refused records

def truncated():
    rate = 800e3
    t = timebase(rate, 15)
    return t, tone(t, rate)


def flat():
    t = timebase(800e3, 40)
    return t, np.full(len(t), LEVEL)


def dead():
    t = timebase(800e3, 40)
    return t, LEVEL + 1e-6 * np.random.default_rng(2).standard_normal(len(t))


def with_nan():
    rate = 800e3
    t = timebase(rate, 40)
    v = tone(t, rate)
    v[len(v) // 2] = np.nan
    return t, v


def shuffled():
    rate = 800e3
    t = timebase(rate, 40)
    v = tone(t, rate)
    order = np.random.default_rng(4).permutation(len(t))
    return t[order], v[order]


def glitched():
    rate = 800e3
    t = timebase(rate, 40)
    v = tone(t, rate)
    top = len(v) - 600 + np.argmax(v[-600:-400])
    v[top - 5:top + 5] = LEVEL - 0.2
    return t, v


REFUSED = [truncated, flat, dead, with_nan, shuffled, glitched]
FUNCTIONS = {
    "frequency": lambda t, v: measure.frequency(t, v),
    "phase": lambda t, v: measure.phase(t, v, v),
    "phase_second": lambda t, v: measure.phase(t, tone(t, 800e3), v),
    "amplitude": lambda t, v: measure.amplitude(t, v),
    "steady": lambda t, v: measure.steady(t, v),
    "cycles90": lambda t, v: measure.cycles90(t, v, 0.0),
    "thd": lambda t, v: measure.thd(t, v),
}


@pytest.mark.parametrize("record", REFUSED, ids=lambda record: record.__name__)
@pytest.mark.parametrize("name", FUNCTIONS)
def test_refused(record, name):
    t, v = record()
    with pytest.raises(MeasureError):
        FUNCTIONS[name](t, v)


def test_crossings_refuse_a_flat_signal():
    with pytest.raises(MeasureError):
        measure.crossings(*flat())


def test_too_few_cycles_by_one():
    rate = 800e3
    t = timebase(rate, 20.5)
    v = tone(t, rate, lead=-10)
    assert len(measure.crossings(t, v)) == 20
    with pytest.raises(MeasureError):
        measure.frequency(t, v)
    assert measure.frequency(t, v, cycles=19) == pytest.approx(rate, rel=1e-5)


# loader

def test_load(tmp_path):
    rate = 800e3
    t = timebase(rate, 5)
    v1, v2 = tone(t, rate), tone(t, rate, lead=-90)
    for header in (False, True):
        path = write(tmp_path / f"record{header}.txt", t, v1, v2, header=header)
        time, first, second = measure.load_wrdata(path, 2)
        assert np.allclose(time, t, rtol=1e-9, atol=0)
        assert np.allclose(first, v1) and np.allclose(second, v2)


def garble_text(lines):
    lines.insert(len(lines) // 2, "Warning: timestep too small")


def garble_nan(lines):
    words = lines[len(lines) // 2].split()
    words[1] = "nan"
    lines[len(lines) // 2] = " ".join(words)


def garble_shuffle(lines):
    lines[10], lines[20] = lines[20], lines[10]


def garble_columns(lines):
    lines[len(lines) // 2] = " ".join(lines[len(lines) // 2].split()[:-1])


def garble_cut(lines):
    lines[-1] = lines[-1].rstrip()[:-2]


def garble_short(lines):
    del lines[30:]


def garble_empty(lines):
    lines.clear()


def garble_blank(lines):
    lines[:] = ["", "  "]


def garble_header_only(lines):
    lines[:] = ["time v(0) time v(1)"]


def garble_time(lines):
    words = lines[len(lines) // 2].split()
    words[-2] = f"{float(words[-2]) * 1.01:.10e}"
    lines[len(lines) // 2] = " ".join(words)


GARBLES = [garble_text, garble_nan, garble_shuffle, garble_columns, garble_cut, garble_short,
           garble_empty, garble_blank, garble_header_only, garble_time]


def garbled_file(path, garble, count=2):
    rate = 800e3
    t = timebase(rate, 40)
    vectors = [tone(t, rate, lead=-90 * index) for index in range(count)]
    write(path, t, *vectors)
    lines = path.read_text().splitlines()
    garble(lines)
    path.write_text("\n".join(lines) + "\n" * bool(lines))
    return path


@pytest.mark.parametrize("garble", GARBLES, ids=lambda garble: garble.__name__)
def test_load_refuses(tmp_path, garble):
    with pytest.raises(MeasureError):
        measure.load_wrdata(garbled_file(tmp_path / "record.txt", garble), 2)


def test_load_refuses_missing_and_wrong_count(tmp_path):
    with pytest.raises(MeasureError):
        measure.load_wrdata(tmp_path / "absent.txt", 2)
    path = garbled_file(tmp_path / "record.txt", lambda lines: None)
    with pytest.raises(MeasureError):
        measure.load_wrdata(path, 1)
    with pytest.raises(MeasureError):
        measure.load_wrdata(path, 3)


# command line

def osc_file(path, sizes=(0.1, 0.1), lead=90.0, cycles=150):
    rate = 200e3
    t = timebase(rate, cycles)
    ramp = 10 / rate
    supply = 1.8 * np.clip(t / ramp, 0, 1)
    first, expected = envelope(t, rate, ramp, final=sizes[0])
    size = sizes[1] / (1 + np.exp(-(t - ramp - 40 / rate) / (4 / rate)))
    second = LEVEL + size * np.sin(2 * np.pi * rate * t - np.radians(lead))

    # the v1 sink's vdsat, lowest where v1 is lowest, so the room is the trough less 50 mV
    vdsat = 0.05 + 0.2 * (first - LEVEL)

    # the count starts where the supply passes 1 % of its final value, a tenth of a cycle in
    return write(path, t, first, second, supply, vdsat), expected + 10 - 0.1


@pytest.mark.parametrize("sizes", [(0.1, 0.08), (0.08, 0.1)])
def test_cli_osc(tmp_path, sizes):
    path, expected = osc_file(tmp_path / "osc.txt", sizes)
    code, figures, _ = run("osc", path)
    assert code == 0
    assert figures["phase_deg"] == pytest.approx(90, abs=0.05)
    assert figures["f_khz"] == pytest.approx(200, rel=1e-4)
    assert figures["v1_mv"] == pytest.approx(1e3 * sizes[0], rel=1e-3)
    assert figures["v2_mv"] == pytest.approx(1e3 * sizes[1], rel=1e-3)
    assert figures["ratio"] == pytest.approx(sizes[0] / sizes[1], rel=1e-3)
    assert figures["cycles90"] == pytest.approx(expected, abs=0.2)
    assert figures["overshoot"] == pytest.approx(1, abs=0.01)
    assert figures["v1_min_v"] == pytest.approx(LEVEL - sizes[0], abs=1e-3)
    assert figures["sink_margin_mv"] == pytest.approx(1e3 * (LEVEL - 0.8 * sizes[0]) - 50, abs=1)


def test_cli_osc_lagging(tmp_path):
    path, _ = osc_file(tmp_path / "osc.txt", lead=-90.0)
    code, figures, _ = call("osc", path)
    assert code == 0
    assert figures["phase_deg"] == pytest.approx(-90, abs=0.05)


def tune_file(path, size=0.1, growth=0.0, cycles=60):
    rate = 500e3
    t = timebase(rate, cycles)
    scale = np.exp(growth * (t * rate - cycles + 10) / 200)
    return write(path, t, LEVEL + size * scale * np.sin(2 * np.pi * rate * t), tone(t, rate, size=size, lead=-90))


def test_cli_tune(tmp_path):
    code, figures, _ = run("tune", tune_file(tmp_path / "tune.txt"))
    assert code == 0
    assert figures["f_khz"] == pytest.approx(500, rel=1e-4)
    assert figures["v1_mv"] == pytest.approx(100, rel=1e-3)
    assert figures["steady_pct"] == pytest.approx(0, abs=0.01)
    assert figures["phase_deg"] == pytest.approx(90, abs=0.05)


@pytest.mark.parametrize("size", [0.07, 0.13])
def test_cli_tune_refuses_amplitude(tmp_path, size):
    code, figures, reason = run("tune", tune_file(tmp_path / "tune.txt", size=size))
    assert code != 0
    assert figures["v1_mv"] == pytest.approx(1e3 * size, rel=1e-3)
    assert "amplitude" in reason


@pytest.mark.parametrize("growth", [-1, 1])
def test_cli_tune_refuses_unsteady(tmp_path, growth):
    code, figures, reason = call("tune", tune_file(tmp_path / "tune.txt", growth=growth))
    assert code != 0
    assert figures["steady_pct"] == pytest.approx(growth * 100 * 19 / 200, rel=0.05)
    code, figures, _ = call("tune", tune_file(tmp_path / "tune.txt", growth=growth), "--steady-max", "0.2")
    assert code == 0


def test_cli_thd(tmp_path):
    rate = 200e3
    t = timebase(rate, 40)
    angle = 2 * np.pi * rate * t
    v = LEVEL + 0.1 * np.sin(angle) + 0.0015 * np.sin(3 * angle)
    code, figures, _ = run("thd", write(tmp_path / "thd.txt", t, v))
    assert code == 0
    assert figures["thd_pct"] == pytest.approx(1.5, abs=0.01)
    assert figures["f_khz"] == pytest.approx(200, rel=1e-4)


COUNTS = {"osc": 4, "tune": 2, "thd": 1, "rangeswitch": 2, "quad": 2}
FIRST = {"osc": "phase_deg", "tune": "f_khz", "thd": "thd_pct", "rangeswitch": "to_l_cycles", "quad": "phase_err_deg"}


# the refusals run in this process, and one of each through the interpreter

@pytest.mark.parametrize("command", COUNTS)
@pytest.mark.parametrize("garble", GARBLES, ids=lambda garble: garble.__name__)
def test_cli_refuses_garbled(tmp_path, command, garble):
    code, figures, reason = call(command, garbled_file(tmp_path / "record.txt", garble, COUNTS[command]))
    assert code != 0 and not figures and reason.strip()


@pytest.mark.parametrize("command", COUNTS)
def test_cli_refuses_missing(tmp_path, command):
    code, figures, reason = call(command, tmp_path / "absent.txt")
    assert code != 0 and not figures and reason.strip()


@pytest.mark.parametrize("command", COUNTS)
def test_cli_refuses_truncated(tmp_path, command):
    rate = 800e3
    t = timebase(rate, 15)
    vectors = [tone(t, rate, lead=-90 * index) for index in range(COUNTS[command])]
    code, figures, reason = call(command, write(tmp_path / "record.txt", t, *vectors))
    assert code != 0 and FIRST[command] not in figures and reason.strip()


@pytest.mark.parametrize("command", COUNTS)
def test_cli_refusals_match_the_command(tmp_path, command):
    garbled = garbled_file(tmp_path / "record.txt", garble_nan, COUNTS[command])
    assert run(command, garbled) == call(command, garbled)


def test_cli_osc_refuses_a_dead_supply(tmp_path):
    rate = 200e3
    t = timebase(rate, 40)
    code, figures, reason = run("osc", write(tmp_path / "osc.txt", t, tone(t, rate), tone(t, rate, lead=-90), 0 * t, 0 * t))
    assert code != 0 and "cycles90" not in figures and "supply" in reason


# amplitude loop gain

LOOP_TONES = np.array([2, 4, 8, 16]) * 900e3 / 320


def known_loop(rates, crossover=20e3, margin=60.0):
    # |L| falls as 1/f and its phase is linear in log f, so interpolation between tones is exact
    size = crossover / rates
    angle = -180 + margin + 25 * np.log2(rates / crossover)
    return size * np.exp(1j * np.radians(angle))


def injected(gains, rates=LOOP_TONES, ripple=0.01, periods=2.5, points=40000, seed=5):
    t = np.sort(np.random.default_rng(seed).uniform(0, periods / rates[0], points))
    injection = np.zeros_like(t)
    returned = 0.9 + 0.01 * t / t[-1] + ripple * np.sin(2 * np.pi * 900e3 * t)
    for rate, gain in zip(rates, gains):
        # x = inj / (1 + L) and y = -L x at each tone
        driven_part = 0.004 / (1 + gain) * np.exp(2j * np.pi * rate * t)
        injection += 0.004 * np.sin(2 * np.pi * rate * t)
        returned += np.imag(-gain * driven_part)
    return t, returned + injection, returned


def test_tones_found():
    t, driven, returned = injected(known_loop(LOOP_TONES))
    assert measure.tones(t, driven - returned, 4) == pytest.approx(LOOP_TONES, rel=2e-3)


def test_loop_gain_recovers_each_tone():
    gains = known_loop(LOOP_TONES)
    t, driven, returned = injected(gains)
    rates, found = measure.loop_gain(t, driven, returned, 4)
    assert rates == pytest.approx(LOOP_TONES, rel=2e-3)
    assert np.abs(found) == pytest.approx(np.abs(gains), rel=0.01)
    assert np.angle(found / gains, deg=True) == pytest.approx(np.zeros(4), abs=0.5)


@pytest.mark.parametrize("margin", [30.0, 60.0, 75.0])
def test_phase_margin_of_known_loop(margin):
    gains = known_loop(LOOP_TONES, margin=margin)
    assert measure.phase_margin(LOOP_TONES, gains) == pytest.approx((margin, 20e3), rel=1e-6)


def test_phase_margin_from_injection():
    t, driven, returned = injected(known_loop(LOOP_TONES))
    margin, crossing = measure.phase_margin(*measure.loop_gain(t, driven, returned, 4))
    assert margin == pytest.approx(60, abs=0.5)
    assert crossing == pytest.approx(20e3, rel=0.01)


def test_gain_doubled_moves_crossover():
    margin, crossing = measure.phase_margin(LOOP_TONES, 2 * known_loop(LOOP_TONES))
    assert crossing == pytest.approx(40e3, rel=1e-6)
    assert margin == pytest.approx(60 + 25, abs=1e-6)


def test_swapped_sides_fail():
    t, driven, returned = injected(known_loop(LOOP_TONES))
    rates, gains = measure.loop_gain(t, returned, driven, 4)
    with pytest.raises(MeasureError):
        measure.phase_margin(rates, gains)


def test_inverted_return_reads_unstable():
    # a sign slip in the return path turns the margin of 60 degrees into -120
    t, driven, returned = injected(-known_loop(LOOP_TONES))
    rates, gains = measure.loop_gain(t, driven, returned, 4)
    margin, _ = measure.phase_margin(rates, gains)
    assert margin == pytest.approx(-120, abs=1)


def test_loop_gain_needs_every_tone():
    t, driven, returned = injected(known_loop(LOOP_TONES[:2]), rates=LOOP_TONES[:2])
    with pytest.raises(MeasureError):
        measure.loop_gain(t, driven, returned, 4)


def test_loop_gain_needs_two_periods():
    t, driven, returned = injected(known_loop(LOOP_TONES), periods=1.2)
    with pytest.raises(MeasureError):
        measure.loop_gain(t, driven, returned, 4)


def test_loop_gain_rejects_nan():
    t, driven, returned = injected(known_loop(LOOP_TONES))
    driven[100] = np.nan
    with pytest.raises(MeasureError):
        measure.loop_gain(t, driven, returned, 4)


def test_phase_margin_without_crossing():
    with pytest.raises(MeasureError):
        measure.phase_margin(LOOP_TONES, 0.1 * known_loop(LOOP_TONES))


def test_agc_command(tmp_path):
    t, driven, returned = injected(known_loop(LOOP_TONES), periods=5)
    code, figures, _ = run("agc", write(tmp_path / "agc.txt", t, driven, returned))
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(60, abs=0.5)
    assert figures["crossover_khz"] == pytest.approx(20, rel=0.01)


def test_agc_command_on_truncated_record(tmp_path):
    t, driven, returned = injected(known_loop(LOOP_TONES), periods=5)
    path = write(tmp_path / "agc.txt", t, driven, returned)
    path.write_text("\n".join(path.read_text().splitlines()[:500]) + "\n")
    code, figures, _ = run("agc", path)
    assert code != 0
    assert "pm_deg" not in figures


def test_loop_gain_refuses_a_slewing_loop():
    # the return ramps 50 mV over the record, as an integrator still climbing to its balance
    t, driven, returned = injected(known_loop(LOOP_TONES))
    ramp = 0.05 * t / t[-1]
    with pytest.raises(MeasureError, match="not settled"):
        measure.loop_gain(t, driven + ramp, returned + ramp, 4)
