import copy
import json
import math

import numpy as np
import pytest

from model import extract_core, frequency, parameters, quadrature
from model.frequency import ModelError
from model.parameters import ParameterError

GM = 40e-6
RX = 25e3
C1 = 10e-12
C2 = 12e-12
GRID = [0.5e-6 * 2 ** step for step in range(7)]
BANK_GRID = [10e3 * 2 ** step for step in range(10)]


def ideal(gy=0.0, gz=0.0, rx_large=1.0, gm_large=1.0, ia_ratio=0.25):
    """A two-integrator loop with no parasitics, the same at every ITUNE."""
    count = len(GRID)
    rows = lambda value: [[value] * 3 for _ in range(count)]  # noqa: E731
    return {
        "corner": "ideal",
        "vdd": 1.8,
        "core": {
            "itune_a": list(GRID),
            "frequency_hz": [[20e3, 200e3, 2e6] for _ in range(count)],
            "gy_s": rows(gy), "cy_f": rows(1e-21), "gz_s": rows(gz), "cz_f": rows(1e-21),
            "rx_ohm": rows(RX), "rx_lag_s": rows(0.0), "rx_x_ohm": rows(RX),
            "gm_s": rows(GM), "gm_lag_s": rows(0.0),
        },
        "swing": {
            "itune_a": list(GRID),
            "amplitude_v": [0.01, 0.07, 0.1, 0.14],
            "frequency_hz": [200e3] * count,
            "rx_ohm": [[RX, RX, RX / rx_large, RX / rx_large] for _ in range(count)],
            "rx_x_ohm": [[RX] * 4 for _ in range(count)],
            "gm_s": [[GM, GM, GM * gm_large, GM * gm_large] for _ in range(count)],
        },
        "bank": {
            "frequency_hz": list(BANK_GRID),
            "c1_h_f": [C1] * 10, "g1_h_s": [0.0] * 10, "c2_h_f": [C2] * 10, "g2_h_s": [0.0] * 10,
            "c1_l_f": [4 * C1] * 10, "g1_l_s": [0.0] * 10, "c2_l_f": [4 * C2] * 10, "g2_l_s": [0.0] * 10,
        },
        "bias": {
            "itune_a": list(GRID),
            "ia_ratio": [ia_ratio] * count, "iba_ratio": [0.25] * count, "iagc_ratio": [0.125] * count,
        },
    }


W_IDEAL = math.sqrt(GM / (RX * C1 * C2))


# ideal loop

def test_ideal_loop_frequency():
    assert frequency.ideal_w0(GM, RX, C1, C2) == pytest.approx(W_IDEAL, rel=1e-12)
    w, g = frequency.w0(ideal(), 4e-6, 1)
    assert w == pytest.approx(W_IDEAL, rel=1e-5)
    assert g == pytest.approx(0, abs=1e-12)


def test_range_l_is_a_quarter():
    w, _ = frequency.w0(ideal(), 4e-6, 0)
    assert w == pytest.approx(W_IDEAL / 4, rel=1e-5)


def test_ideal_loop_quadrature():
    point = quadrature.at(ideal(), 4e-6, 1, 0.01)
    assert point["phase_err_deg"] == pytest.approx(0, abs=1e-6)
    assert point["ratio"] == pytest.approx(W_IDEAL * RX * C2, rel=1e-5)


def test_gain_moves_frequency_by_its_square_root():
    w, _ = frequency.w0(ideal(gm_large=2.0), 4e-6, 1, 0.01, 0.1)
    assert w == pytest.approx(W_IDEAL * math.sqrt(2), rel=1e-5)
    w, _ = frequency.w0(ideal(rx_large=1.5), 4e-6, 1, 0.1, 0.01)
    assert w == pytest.approx(W_IDEAL * math.sqrt(1.5), rel=1e-5)


def test_small_signal_ignores_swing():
    w, _ = frequency.w0(ideal(gm_large=2.0, rx_large=1.5), 4e-6, 1)
    assert w == pytest.approx(W_IDEAL, rel=1e-5)


# losses

def test_lossy_z_phase_error():
    gz = 2e-6
    point = quadrature.at(ideal(gz=gz), 4e-6, 1, 0.01)
    w = 2 * math.pi * point["f_hz"]
    expected = math.degrees(math.atan(gz / (w * C2)))
    assert expected > 0.5
    assert quadrature.lossy_z_error_deg(gz, w, C2) == pytest.approx(expected, rel=1e-9)

    # a lossy z makes v1 lead by less than 90 degrees
    assert point["phase_err_deg"] == pytest.approx(-expected, rel=1e-4)


def test_loss_at_y_is_cancelled_by_the_loop_and_leaves_the_phase():
    gy = 3e-6
    w, g = frequency.w0(ideal(gy=gy), 4e-6, 1)
    assert g == pytest.approx(-gy, rel=1e-6)
    assert w == pytest.approx(W_IDEAL, rel=1e-5)
    assert quadrature.at(ideal(gy=gy), 4e-6, 1, 0.01)["phase_err_deg"] == pytest.approx(0, abs=1e-6)


def test_z_loss_needs_negative_conductance_at_y():
    gz = 2e-6
    _, g = frequency.w0(ideal(gz=gz), 4e-6, 1)
    assert g == pytest.approx(-gz * C1 / C2, rel=0.02)


def test_bias_ratio_sets_the_core_current():
    assert frequency.core_itune(ideal(ia_ratio=0.125), 8e-6) == pytest.approx(4e-6)
    assert frequency.core_itune(ideal(), 8e-6) == pytest.approx(8e-6)


def test_itune_for_a_frequency():
    values = ideal()
    values["core"]["gm_s"] = [[GM * math.sqrt(i / 4e-6)] * 3 for i in GRID]
    target = W_IDEAL / (2 * math.pi) * (8e-6 / 4e-6) ** 0.25
    itune = frequency.itune_for(values, target, 1, 0.01)
    assert itune == pytest.approx(8e-6, rel=1e-3)


def test_outside_the_grid_refuses():
    with pytest.raises(ModelError):
        frequency.w0(ideal(), 64e-6, 1)
    with pytest.raises(ModelError):
        frequency.w0(ideal(), 4e-6, 1, 0.3, 0.1)


# parameter files

def test_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    parameters.write(path, ideal())
    assert parameters.read(path) == json.loads(json.dumps(ideal()))


def broken(change):
    values = copy.deepcopy(ideal())
    change(values)
    return values


@pytest.mark.parametrize("change", [
    lambda p: p.pop("bias"),
    lambda p: p.pop("corner"),
    lambda p: p.pop("vdd"),
    lambda p: p.update(vdd=-1.8),
    lambda p: p["core"].pop("gm_s"),
    lambda p: p["core"].update(extra=[1.0] * len(GRID)),
    lambda p: p["core"]["rx_ohm"][2].__setitem__(1, float("nan")),
    lambda p: p["core"]["rx_ohm"][2].__setitem__(1, float("inf")),
    lambda p: p["core"]["rx_ohm"][2].__setitem__(1, -25e3),
    lambda p: p["core"]["gm_s"][0].__setitem__(0, 0.0),
    lambda p: p["core"]["gy_s"][0].__setitem__(0, "1e-6"),
    lambda p: p["core"]["gy_s"][0].__setitem__(0, None),
    lambda p: p["bias"]["itune_a"].reverse(),
    lambda p: p["bias"]["itune_a"].__setitem__(3, p["bias"]["itune_a"][2]),
    lambda p: p["bias"]["ia_ratio"].pop(),
    lambda p: p["core"]["cy_f"][1].pop(),
    lambda p: p["swing"]["rx_ohm"][1].append(RX),
    lambda p: p["swing"]["amplitude_v"].reverse(),
    lambda p: p["bank"]["c1_h_f"].pop(),
    lambda p: p["bank"].update(frequency_hz=[1e4]),
])
def test_bad_parameters_raise(tmp_path, change):
    values = broken(change)
    with pytest.raises(ParameterError):
        parameters.check(values)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(ParameterError):
        parameters.read(path)


def test_missing_and_garbled_files_raise(tmp_path):
    with pytest.raises(ParameterError):
        parameters.read(tmp_path / "none.json")
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(ideal())[:-40])
    with pytest.raises(ParameterError):
        parameters.read(path)


def test_registered_section_is_checked():
    parameters.register("example", "itune_a", {"gain": ("positive", None)})
    try:
        values = ideal()
        values["example"] = {"itune_a": [1e-6, 2e-6], "gain": [1.0, 2.0]}
        parameters.check(values)
        values["example"]["gain"] = [1.0, -2.0]
        with pytest.raises(ParameterError):
            parameters.check(values)
    finally:
        parameters.SCHEMAS.pop("example")


# bench records

def test_fundamental_known_answer():
    cycles = np.linspace(3, 4, 200)
    signal = 0.3 + 2e-6 * np.sin(2 * np.pi * cycles + 0.4) + 5e-7 * np.sin(6 * np.pi * cycles)
    in_phase, quadrature_part = extract_core.fundamental(cycles, signal)
    assert in_phase == pytest.approx(2e-6 * math.cos(0.4), rel=1e-3)
    assert quadrature_part == pytest.approx(2e-6 * math.sin(0.4), rel=1e-3)


def test_fundamental_refuses_part_cycles_and_bad_records():
    cycles = np.linspace(3, 3.7, 200)
    with pytest.raises(extract_core.ExtractError):
        extract_core.fundamental(cycles, np.sin(2 * np.pi * cycles))
    cycles = np.linspace(3, 4, 200)
    signal = np.sin(2 * np.pi * cycles)
    signal[50] = np.nan
    with pytest.raises(extract_core.ExtractError):
        extract_core.fundamental(cycles, signal)
    with pytest.raises(extract_core.ExtractError):
        extract_core.fundamental(cycles[:10], signal[:10])


def test_table_rows_refuse_garbled_lines():
    assert extract_core.rows("bias_row 1e-6 0.25 0.25 0.125\n", "bias_row", 4) == [[1e-6, 0.25, 0.25, 0.125]]
    with pytest.raises(extract_core.ExtractError):
        extract_core.rows("bias_row 1e-6 0.25 0.25 0.125\nNote: 1 2", "bias_row", 4)
    with pytest.raises(extract_core.ExtractError):
        extract_core.rows("bias_row 1e-6 0.25 0.25", "bias_row", 4)
    with pytest.raises(extract_core.ExtractError):
        extract_core.rows("bias_row 1e-6 0.25 x 0.125", "bias_row", 4)
    with pytest.raises(extract_core.ExtractError):
        extract_core.rows("bias_row 1e-6 0.25 nan 0.125", "bias_row", 4)


def test_truncated_bias_table_raises():
    log = "\n".join(f"bias_row {itune:.6g} 0.25 0.25 0.125" for itune in extract_core.ITUNE_GRID[:-1])
    with pytest.raises(extract_core.ExtractError):
        extract_core.bias_section(log)
    log += f"\nbias_row {extract_core.ITUNE_GRID[-1]:.6g} 0.25 0.25 0.125"
    assert extract_core.bias_section(log)["ia_ratio"] == [0.25] * 13
