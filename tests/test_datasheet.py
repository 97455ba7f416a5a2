import pytest

from sine import datasheet

LIMITS = '''
[[spec]]
name = "amplitude"
figure = "osc.v1_mv"
min = 80
max = 120
unit = "mV"
at = {itune = 8e-6, range_h = 1}

[[spec]]
name = "phase"
figure = "quad.phase_err_deg"
max = 2
unit = "deg"
samples = 3
at = {f_target = 800e3, range_h = 1}

[[spec]]
name = "model_freq"
figure = "model.freq_err_pct"
max = 5
unit = "%"
'''

HEADER = "row,where,value,unit,netlist\n"


def table(tmp_path, lines):
    configuration = tmp_path / "limits.toml"
    configuration.write_text(LIMITS)
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "".join(line + "\n" for line in lines))
    return datasheet.characteristics(configuration, values).splitlines()


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


@pytest.mark.parametrize("order", [1, -1])
def test_least_typical_and_greatest_in_both_orders(tmp_path, order):
    lines = ["amplitude,ss_cold itune=8e-06 range_h=1,94.8,mV,schematic",
             "amplitude,tt itune=8e-06 range_h=1,100.1,mV,schematic",
             "amplitude,ff_cold itune=8e-06 range_h=1,105.4,mV,schematic"][::order]
    row = cells(table(tmp_path, lines)[2])
    assert row[:7] == ["amplitude", "ITUNE 8 uA, range H", "94.8", "100.1", "105.4", "80 to 120 mV", "extracted"]


def test_sampled_row_takes_the_median_of_the_tt_seeds(tmp_path):
    lines = [f"phase,tt f_target=800000.0 range_h=1 sample {seed},{value},deg,schematic"
             for seed, value in ((1, 1.4), (2, 0.2), (3, 0.9))]
    lines.append("phase,ss_cold f_target=800000.0 range_h=1 sample 1,1.9,deg,schematic")
    row = cells(table(tmp_path, lines)[3])
    assert row[2:5] == ["0.2", "0.9", "1.9"]
    assert "3 seeds" in row[1]


def test_a_row_without_figures_reads_not_measured(tmp_path):
    row = cells(table(tmp_path, ["amplitude,tt itune=8e-06 range_h=1,100.1,mV,schematic"])[4])
    assert row[0] == "model_freq"
    assert row[6] == "not measured"
    assert row[5] == "at most 5 %"
