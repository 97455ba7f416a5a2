import copy
import math

import numpy as np
import pytest

from tests.test_model_frequency import C1, C2, GM, RX, ideal

from model import extract_loop, noise, parameters, settling, spectrum, sweep
from model.extract_loop import ParameterError

BOLTZMANN = 1.380649e-23


def linear_core(negative=2e-6, capacitance=10e-12, gm=40e-6, gx=40e-6, steering=0.0):
    """Two-port of an ideal two-integrator loop whose Y node drives negative + steering (share - 0.5)."""
    offsets = np.linspace(-0.16, 0.16, 33)
    shares = [0.0, 0.5, 1.0]
    return {
        "itune": 8e-6, "range_h": 1, "x_v": 0.79, "vref_v": 0.79,
        "c1": capacitance, "c2": capacitance, "c12": 0.0, "c21": 0.0,
        "g1": -negative, "g2": 0.0, "gm": gm, "gx": gx, "buffer_gain": 1.0,
        "offsets": offsets.tolist(), "shares": shares,
        "y_from_y": [((negative + steering * (share - 0.5)) * offsets).tolist() for share in shares],
        "z_from_y": (gx * offsets).tolist(),
        "y_from_z": (-gm * offsets).tolist(),
        "z_from_z": np.zeros_like(offsets).tolist(),
    }


def loop_point(gain=1.0, reference=0.1, transconductance=0.0, proportional=0.0):
    """Detector held = gain V1, integrator current transconductance (held - reference), share 1 - ctrl."""
    v1 = np.array([0.06, 0.09, 0.1, 0.11, 0.14])
    held = gain * v1
    return {
        "itune": 8e-6, "range_h": 1, "release_s": 2e-6, "release2_s": 4e-6, "preset_v": 0.5,
        "charge_v": 0.2, "side2_tau_s": 1e-6, "start_offset_v": 0.02, "low_clamp_v": 0.0, "high_clamp_v": 1.0,
        "v1_amplitude": v1.tolist(), "held": held.tolist(),
        "side2": (0.3 + proportional * (held - reference)).tolist(),
        "integrator_a": (transconductance * (held - reference)).tolist(),
        "integrator_f": 10e-12, "droop_v_s": 1e4,
        "ctrl": np.linspace(0.0, 1.0, 25).tolist(), "ibt_share": np.linspace(1.0, 0.0, 25).tolist(),
    }


def parameters_with(core, loop):
    return {"transfer": {"points": [core]}, "loop": {"points": [loop]},
            "noise": {"points": [{"itune": core["itune"], "range_h": core["range_h"], "frequency": 640e3,
                                  "current_y": 5e-12, "current_z": 3e-12}]}}


# envelope

def test_small_signal_rate_is_conductance_over_twice_capacitance():
    core = linear_core(negative=2e-6, capacitance=10e-12)
    assert settling.small_signal_rate(core) == pytest.approx(2e-6 / (2 * 10e-12), rel=1e-6)


def test_describing_conductance_of_a_line_is_its_slope():
    offsets = np.linspace(-0.2, 0.2, 41)
    assert settling.describing_conductance(offsets, 3e-6 * offsets, 0.1) == pytest.approx(3e-6, rel=1e-9)


def test_envelope_grows_with_constant_conductance():
    negative, capacitance = 0.5e-6, 10e-12
    parameters = parameters_with(linear_core(negative, capacitance), loop_point())
    t, amplitude, _, period = settling.simulate(parameters, 8e-6, 1, 30)
    running = t >= 2e-6
    expected = 0.02 * np.exp(negative / (2 * capacitance) * (t[running] - t[running][0]))
    assert amplitude[running] / amplitude[running][0] == pytest.approx(expected / 0.02, rel=1e-3)


def test_envelope_halves_its_growth_for_twice_the_capacitance():
    first = parameters_with(linear_core(1e-6, 10e-12), loop_point())
    second = parameters_with(linear_core(1e-6, 20e-12), loop_point())
    core = settling._select(first["transfer"], 8e-6, 1)
    other = settling._select(second["transfer"], 8e-6, 1)
    assert settling.growth_rate(core, 0.05, 0.5) == pytest.approx(2 * settling.growth_rate(other, 0.05, 0.5))


@pytest.mark.parametrize("gain", [0.8, 1.0, 1.25])
def test_loop_settles_where_the_detector_meets_the_reference(gain):
    core = linear_core(negative=0.0, steering=8e-6)
    loop = loop_point(gain=gain, reference=0.1, transconductance=2e-8, proportional=0.5)
    parameters = parameters_with(core, loop)
    result = settling.figures(parameters, 8e-6, 1, cycles=1500)
    assert result["final_v"] == pytest.approx(0.1 / gain, rel=0.01)
    assert settling.balance_amplitude(parameters, 8e-6, 1) == pytest.approx(0.1 / gain, rel=1e-6)


def test_integrator_keeps_the_charge_that_side2_left_under_the_hold():
    # share = 1 - control, no integrator current and a flat side2, so control only moves at the release
    loop = loop_point(transconductance=0.0)
    loop["side2"] = [0.3] * 5
    loop["charge_v"] = 0.18
    t, _, shares, _ = settling.simulate(parameters_with(linear_core(negative=0.0, steering=8e-6), loop), 8e-6, 1, 20)
    held = (t >= loop["release_s"]) & (t < loop["release2_s"])
    released = t >= loop["release2_s"]
    assert shares[held] == pytest.approx(1 - 0.5)
    assert shares[released] == pytest.approx(1 - (0.18 + 0.3))


def test_side2_excursion_under_the_hold_lowers_the_charge():
    # side2 rises 0.5 V a volt of the held difference, and follows it with side2_tau_s under the hold
    loop = loop_point(transconductance=0.0, proportional=0.5)
    loop["side2_tau_s"] = 1e-9
    t, amplitudes, shares, _ = settling.simulate(parameters_with(linear_core(negative=0.0), loop), 8e-6, 1, 20)
    before = np.flatnonzero(t < loop["release2_s"])[-1]
    held = amplitudes[before]
    first = np.flatnonzero(t >= loop["release2_s"])[0]
    side2 = 0.3 + 0.5 * (held - 0.1)
    assert shares[first] == pytest.approx(1 - (0.2 - 0.5 * held + side2), abs=1e-3)


def test_side2_line_serves_below_the_smallest_amplitude():
    loop = loop_point(proportional=0.5)
    _, proportional = settling.lines(loop)
    assert np.polyval(proportional, 0.0) == pytest.approx(0.3 - 0.5 * 0.1)


def test_figures_refuse_an_envelope_that_never_settles():
    parameters = parameters_with(linear_core(negative=-1e-6), loop_point())
    with pytest.raises(settling.ModelError):
        settling.figures(parameters, 8e-6, 1, cycles=40)


# noise

def test_phase_noise_of_a_resonator_matches_leeson():
    resistance, capacitance, amplitude, f0, offset = 10e3, 10e-12, 0.1, 1e6, 10e3
    temperature = 300.0
    density = math.sqrt(4 * BOLTZMANN * temperature / resistance)
    power = amplitude ** 2 / (2 * resistance)
    quality = 2 * math.pi * f0 * resistance * capacitance
    leeson = 2 * BOLTZMANN * temperature / power * (f0 / (2 * quality * offset)) ** 2
    assert noise.phase_noise(density, capacitance, amplitude, offset) == pytest.approx(leeson, rel=1e-9)


def test_phase_noise_falls_20_db_a_decade_and_6_db_for_twice_the_amplitude():
    near = noise.phase_noise(5e-12, 10e-12, 0.1, 1e3)
    assert 10 * math.log10(near / noise.phase_noise(5e-12, 10e-12, 0.1, 1e4)) == pytest.approx(20)
    assert 10 * math.log10(near / noise.phase_noise(5e-12, 10e-12, 0.2, 1e3)) == pytest.approx(6.0206, abs=1e-3)


def test_dbc_hz_adds_both_nodes_on_the_ideal_loop():
    values = ideal()
    values["noise_h"] = {"itune_a": [8e-6, 32e-6], "frequency_hz": [1e6, 2e6], "current_y_a": [5e-12, 8e-12],
                         "current_z_a": [3e-12, 4e-12]}
    amplitude_y = values["vdd"] / 18
    # the ideal loop holds V2 / V1 = 1 / k1 with k1 = w0 Rx C2 = sqrt(gm Rx C2 / C1)
    amplitude_z = amplitude_y / math.sqrt(GM * RX * C2 / C1)
    expected = (noise.phase_noise(5e-12, C1, amplitude_y, 10e3) + noise.phase_noise(3e-12, C2, amplitude_z, 10e3))
    assert noise.dbc_hz(values, 8e-6, 1) == pytest.approx(10 * math.log10(expected), abs=0.01)


def test_dbc_hz_refuses_a_missing_range_and_a_point_off_the_bench():
    values = ideal()
    with pytest.raises(noise.NoiseError):
        noise.dbc_hz(values, 8e-6, 1)
    values["noise_h"] = {"itune_a": [8e-6, 32e-6], "frequency_hz": [1e6, 2e6], "current_y_a": [5e-12, 8e-12],
                         "current_z_a": [3e-12, 4e-12]}
    with pytest.raises(noise.NoiseError):
        noise.dbc_hz(values, 4e-6, 1)
    with pytest.raises(noise.NoiseError):
        noise.dbc_hz(values, 40e-6, 1)
    with pytest.raises(noise.NoiseError):
        noise.dbc_hz(values, 8e-6, 0)


# spectrum

def test_static_cubic_gives_its_third_harmonic():
    first, third, amplitude = 1.0, 0.5, 0.1
    curve = np.polynomial.Polynomial([0, first, 0, third])
    sizes = spectrum.static_harmonics(curve, amplitude)
    assert sizes[3] == pytest.approx(100 * third * amplitude ** 2 / (4 * first), rel=0.02)
    assert sizes[2] < 1e-9


def test_curve_continues_straight_beyond_its_span():
    offsets = np.linspace(-0.16, 0.16, 33)
    curve = spectrum.fit(offsets, offsets + 20 * offsets ** 3)
    edge_slope = 1 + 60 * 0.16 ** 2
    assert curve(0.1) == pytest.approx(0.1 + 20 * 0.1 ** 3, rel=1e-6)
    assert curve(0.3) == pytest.approx(0.16 + 20 * 0.16 ** 3 + edge_slope * 0.14, rel=1e-6)
    assert curve(-0.3) == pytest.approx(-(0.16 + 20 * 0.16 ** 3 + edge_slope * 0.14), rel=1e-6)


def test_pure_loop_gives_no_distortion():
    core = linear_core(negative=0.0, steering=8e-6)
    parameters = parameters_with(core, loop_point(transconductance=2e-8))
    result = spectrum.harmonics(parameters, 8e-6, 1, cycles=60)
    assert result["thd_pct"] < 0.01
    assert result["amplitude_v"] == pytest.approx(0.1, rel=1e-6)


def test_cubic_conveyor_reaches_v1():
    core = linear_core(negative=0.0, steering=8e-6)
    offsets = np.asarray(core["offsets"])
    core["z_from_y"] = (core["gx"] * (offsets - 4 * offsets ** 3)).tolist()
    parameters = parameters_with(core, loop_point(transconductance=2e-8))
    result = spectrum.harmonics(parameters, 8e-6, 1, cycles=200)

    # 1 % of HD3 in the Z current reaches V1 at 1/8 through the two integrators
    assert result["sizes_pct"][3] == pytest.approx(1 / 8, rel=0.2)
    assert result["sizes_pct"][2] < 0.02


# parameter sections

def good_parameters():
    return parameters_with(linear_core(), loop_point(transconductance=2e-8))


def test_good_parameters_pass():
    extract_loop.validate(good_parameters())


@pytest.mark.parametrize("damage", [
    lambda p: p.pop("loop"),
    lambda p: p["noise"].update(points=[]),
    lambda p: p["transfer"]["points"][0].pop("gm"),
    lambda p: p["transfer"]["points"][0].update(c1=float("nan")),
    lambda p: p["transfer"]["points"][0].update(c2=-1e-12),
    lambda p: p["loop"]["points"][0].update(droop_v_s=float("inf")),
    lambda p: p["loop"]["points"][0].update(integrator_a=[0.0]),
    lambda p: p["loop"]["points"][0].update(range_h=2),
    lambda p: p["transfer"]["points"][0].update(y_from_y=[[0.0] * 33]),
    lambda p: p["noise"]["points"][0].update(itune=1e-6),
])
def test_bad_parameters_raise(damage):
    parameters = copy.deepcopy(good_parameters())
    damage(parameters)
    with pytest.raises(ParameterError):
        extract_loop.validate(parameters)


def test_truncated_or_garbled_records_raise(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("".join(f"{k} {k * 2} {k} {k * 3}\n" for k in range(5)))
    assert extract_loop.read_columns(good, 2, 5).shape == (5, 4)
    with pytest.raises(ParameterError):
        extract_loop.read_columns(good, 2, 6)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1 x 1 3\n")
    with pytest.raises(ParameterError):
        extract_loop.read_columns(garbled, 2, None)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0\n")
    with pytest.raises(ParameterError):
        extract_loop.read_columns(short, 2, None)
    with pytest.raises(ParameterError):
        extract_loop.read_columns(tmp_path / "missing.txt", 2, None)


# sections of the parameter file

def sections_of(core, loop, suffix="h"):
    higher_core = dict(copy.deepcopy(core), itune=32e-6)
    higher_loop = dict(copy.deepcopy(loop), itune=32e-6)
    return {f"transfer_{suffix}": extract_loop.transfer_section([core, higher_core]),
            f"loop_{suffix}": extract_loop.loop_section([higher_loop, loop])}


def test_sections_pass_the_schema_and_give_back_their_points():
    core, loop = linear_core(), loop_point(transconductance=2e-8)
    low = dict(copy.deepcopy(core), range_h=0)
    low_loop = dict(copy.deepcopy(loop), range_h=0)
    values = {**sections_of(core, loop), **sections_of(low, low_loop, "l")}
    for name, section in values.items():
        parameters.check_section(name, section)
    points = extract_loop.loop_points(values)
    first = points["loop"]["points"][0]
    assert first["itune"] == 8e-6 and first["range_h"] == 1
    assert first["integrator_a"] == pytest.approx(loop["integrator_a"])
    assert np.allclose(points["transfer"]["points"][0]["y_from_y"], core["y_from_y"])
    assert [point["range_h"] for point in points["transfer"]["points"]] == [1, 1, 0, 0]


@pytest.mark.parametrize("name, damage", [
    ("loop_h", lambda s: s["held"][0].pop()),
    ("loop_h", lambda s: s.pop("charge_v")),
    ("loop_h", lambda s: s["side2_tau_s"].__setitem__(1, 0.0)),
    ("loop_h", lambda s: s["integrator_f"].__setitem__(0, -1e-12)),
    ("loop_h", lambda s: s["ctrl"].__setitem__(1, s["ctrl"][1][:10])),
    ("loop_h", lambda s: s.update(itune_a=[32e-6, 8e-6])),
    ("transfer_h", lambda s: s["y_from_y_share_half"][1].append(0.0)),
    ("transfer_h", lambda s: s["c1"].__setitem__(0, float("nan"))),
    ("transfer_h", lambda s: s.update(offsets=s["offsets"][::-1])),
    ("transfer_h", lambda s: s.update(spare=[1.0, 2.0])),
])
def test_bad_sections_raise(name, damage):
    section = copy.deepcopy(sections_of(linear_core(), loop_point(transconductance=2e-8))[name])
    damage(section)
    with pytest.raises(parameters.ParameterError):
        parameters.check_section(name, section)


def test_sections_refuse_mixed_ranges_and_other_shares():
    core, loop = linear_core(), loop_point()
    with pytest.raises(ParameterError):
        extract_loop.loop_section([loop, dict(copy.deepcopy(loop), range_h=0)])
    values = {**sections_of(core, loop), **sections_of(core, loop, "l")}
    values["transfer_h"]["shares"] = [0.0, 0.25, 1.0]
    with pytest.raises(ParameterError):
        extract_loop.loop_points(values)
    with pytest.raises(ParameterError):
        extract_loop.loop_points({key: value for key, value in values.items() if key != "loop_l"})


# sweep

def test_band_edges_follow_a_power_law():
    # f = 100 kHz (ITUNE / 1 uA) ** 0.5
    rows = [{"itune_ua": itune, "f_khz": 100 * itune ** 0.5} for itune in (value * 1e6 for value in sweep.grid())]
    assert sweep.band_itune(rows, 200e3) == pytest.approx(4.0, rel=1e-9)
    assert sweep.band_itune(rows, 40e3) is None
    assert sweep.band_itune(rows[::-1], 200e3) is None


# loop bench records

def write_records(folder, capacitance=9e-12, transconductance=2e-8):
    """power.txt and steps.txt of a loop bench whose integrator draws transconductance (held - 0.1)
    plus capacitance d(side2)/dt, with side2 lagging 0.3 + 0.2 held by five cycles."""
    period = 1e-6
    found = {"sine_start": 10e-6, "segment_s": 24 * period, "period_s": period}
    lengths = [length for _, length in extract_loop.SEGMENTS]
    boundaries = found["sine_start"] + np.cumsum([0] + lengths) * found["segment_s"]
    found["sweep_start"], found["sweep_stop"] = boundaries[-1], boundaries[-1] + 10 * period

    # power-up: releases at 20 and 30 us, side2 settling from above with 8 us
    t = np.linspace(0, 100e-6, 2001)
    release = np.clip((t - 20e-6) / 0.05e-6, 0, 1) * 1.8
    release2 = np.clip((t - 30e-6) / 0.05e-6, 0, 1) * 1.8
    side2 = 0.35 + 0.05 * np.exp(-t / 8e-6)
    columns = [release, release2, np.full_like(t, 0.9), np.full_like(t, 0.05), np.full_like(t, 0.7),
               np.full_like(t, 1.15), side2]
    np.savetxt(folder / "power.txt", np.column_stack([part for column in columns for part in (t, column)]))

    # stepped sine, the step down from 1.4 drooping over eight cycles
    t = np.arange(0, found["sweep_stop"] + period / 40, period / 40)
    segment = np.clip(np.searchsorted(boundaries, t, side="right") - 1, 0, len(lengths) - 1)
    scale = np.array([amplitude for amplitude, _ in extract_loop.SEGMENTS])[segment]
    held = 0.1 * scale
    droop = segment == extract_loop.DROOP_SEGMENT
    start = boundaries[extract_loop.DROOP_SEGMENT]
    held[droop] = np.maximum(0.14 - 0.04 * (t[droop] - start) / (8 * period), 0.1)
    target = 0.3 + 0.2 * held
    side2 = np.empty_like(t)
    side2[0] = target[0]
    step = t[1] - t[0]
    for index in range(1, len(t)):
        side2[index] = side2[index - 1] + (target[index] - side2[index - 1]) * step / (5 * period)
    current = transconductance * (held - 0.1) + capacitance * np.gradient(side2, t)
    v1 = 0.5 + 0.1 * scale * np.sin(2 * np.pi * t / period)
    ctrl = np.clip(0.7 + 0.5 * (t - found["sweep_start"]) / (10 * period), 0.7, 1.2)
    share = (ctrl - 0.7) / 0.5
    columns = [v1, v1, v1, held, current, side2, ctrl, 1e-6 * (1 - share), 1e-6 * share]
    np.savetxt(folder / "steps.txt", np.column_stack([part for column in columns for part in (t, column)]))
    return found


def test_loop_record_gives_back_its_integrator(tmp_path):
    found = write_records(tmp_path)
    point = extract_loop.read_loop(tmp_path, 1.8, 8e-6, 1, found)
    assert point["integrator_f"] == pytest.approx(9e-12, rel=0.02)
    held = np.asarray(point["held"])
    assert point["integrator_a"] == pytest.approx((2e-8 * (held - 0.1)).tolist(), abs=4e-11)
    assert point["side2"] == pytest.approx((0.3 + 0.2 * held).tolist(), abs=1e-3)
    assert point["side2_tau_s"] == pytest.approx(8e-6, rel=1e-3)
    assert point["charge_v"] == pytest.approx(0.9 - 0.35 - 0.05 * math.exp(-30 / 8), abs=1e-4)
    assert point["release_s"] == pytest.approx(20.025e-6, rel=1e-3)


@pytest.mark.parametrize("capacitance, transconductance", [(30e-12, 2e-8), (9e-12, -2e-8)])
def test_loop_record_with_a_wrong_capacitance_or_sign_raises(tmp_path, capacitance, transconductance):
    found = write_records(tmp_path, capacitance, transconductance)
    with pytest.raises(ParameterError):
        extract_loop.read_loop(tmp_path, 1.8, 8e-6, 1, found)
