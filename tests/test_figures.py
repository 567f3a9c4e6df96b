"""Tests of the datasheet figures' band grid, corners and inputs."""

import json
from pathlib import Path

import pytest

from measure import figures, model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

PARAMETERS = {
    "i_tail": 8e-3, "r_emitter": 20.0, "r_load": 100.0, "f_pole": 24e9,
    "buffer_gain": 0.92, "buffer_rout": 10.0, "buffer_current": 7e-3,
    "rf_gain": 0.89, "rf_pole": 73e9, "lo_gain": 0.95, "lo_pole": 66e9,
}


# band grid

def test_band_grid_keeps_every_lo_in_range():
    grid = figures.band_grid()
    print(f"figures: {len(grid)} band points")
    for rf, lo, intermediate in grid:
        assert 27 <= lo <= 34
        assert 35 <= rf <= 50
        assert rf - lo == intermediate
        assert intermediate in (8, 10, 12, 14, 16)


def test_band_grid_tones_fit_the_model_window():
    for point in figures.band_points(figures.band_grid()):
        for frequency in (point.rf_hz, point.lo_hz, model.intermediate_hz(point)):
            cycles = frequency * model.WINDOW
            assert abs(cycles - round(cycles)) < 1e-9
        model.check_point(point)


def test_band_grid_holds_the_transistor_points():
    grid = figures.band_grid()
    assert figures.MIDDLE_GHZ in grid
    assert figures.EDGE_GHZ in grid
    # each IF covers the RF span that keeps the LO within 27 to 34 GHz
    for intermediate in figures.BAND_IF_GHZ:
        span = [rf for rf, _, f in grid if f == intermediate]
        assert span == list(range(max(35, 27 + intermediate), min(50, 34 + intermediate) + 1))


def test_band_grid_refuses_a_fractional_if_or_an_empty_band():
    with pytest.raises(SystemExit, match="not a positive whole number"):
        figures.band_grid(intermediates=(8.5,))
    with pytest.raises(SystemExit, match="no point of the band"):
        figures.band_grid(intermediates=(30,))


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_gain_in_either_order(order):
    grid = [(42, 30, 12), (50, 34, 16), (46, 30, 16)][::order]
    gains = [7.9, 4.3, 5.1][::order]
    assert figures.lowest_gain(grid, gains) == ((50, 34, 16), 4.3)


def test_lowest_gain_tie_takes_the_first_point():
    assert figures.lowest_gain([(42, 30, 12), (50, 34, 16)], [5.0, 5.0]) == ((42, 30, 12), 5.0)
    with pytest.raises(SystemExit, match="differ in number"):
        figures.lowest_gain([(42, 30, 12)], [5.0, 4.0])


# corners

def test_temperatures_come_from_the_limits_file():
    temperatures = figures.corner_temperatures(ROOT / "signoff" / "dowqcal.limits.toml")
    print(f"figures: corners {temperatures}")
    assert temperatures["tt"] == 27
    assert temperatures["slow_hot"] == 85
    assert figures.corner_temperature("slow_cold", ROOT / "signoff" / "dowqcal.limits.toml") == -20


def test_unknown_corner_fails():
    with pytest.raises(SystemExit, match="the corner 'warm' is not among"):
        figures.corner_temperature("warm", ROOT / "signoff" / "dowqcal.limits.toml")


@pytest.mark.parametrize("name, message", [
    ("limits_garbled.toml", "is not valid TOML"),
    ("limits_no_temperature.toml", "without a name and a numeric temp"),
    ("absent.toml", "cannot read the corners"),
    ("band_values.csv", "is not valid TOML"),
])
def test_bad_limits_file_fails(name, message):
    with pytest.raises(SystemExit, match=message):
        figures.corner_temperatures(CASES / name)


# transistor points

def test_corner_value_reads_one_row():
    assert figures.corner_value(CASES / "band_values.csv", "band_edge_gain", "slow_hot") == 4.3
    assert figures.corner_value(CASES / "band_values.csv", "conv_gain_uncalibrated", "tt") == 7.86


@pytest.mark.parametrize("name, row, corner, message", [
    ("band_values_no_edge.csv", "band_edge_gain", "tt", "holds no band_edge_gain at tt"),
    ("band_values.csv", "band_edge_gain", "slow_cold", "holds no band_edge_gain at slow_cold"),
    ("band_values_twice.csv", "band_edge_gain", "slow_hot", "2 values of band_edge_gain at slow_hot"),
    ("band_values_garbled.csv", "band_edge_gain", "slow_hot", "'4.3.1', not a number"),
    ("band_values_garbled.csv", "band_edge_gain", "tt", "not a finite number"),
    ("band_values_no_columns.csv", "band_edge_gain", "tt", "not a signoff values.csv"),
    ("absent.csv", "band_edge_gain", "tt", "cannot read"),
])
def test_missing_or_garbled_rows_fail(name, row, corner, message):
    with pytest.raises(SystemExit, match=message):
        figures.corner_value(CASES / name, row, corner)


def test_isolation_samples_in_sample_order():
    assert figures.read_isolation(CASES / "band_values.csv") == [37.9, 41.5]


@pytest.mark.parametrize("texts, message", [
    (["tt"], "takes CORNER=PATH"),
    (["=build/parameters.json"], "takes CORNER=PATH"),
    (["tt=a.json", "tt=b.json"], "names the corner tt twice"),
])
def test_band_option_needs_corner_and_path(texts, message):
    with pytest.raises(SystemExit, match=message):
        figures.band_parameters(texts)


# whole script

def arguments(tmp_path, parameters, values, band):
    return ["--run", "test run", "--values", str(values), "--parameters", str(parameters),
            *(f"--band={item}" for item in band), "--out", str(tmp_path)]


def test_missing_parameters_file_fails(tmp_path):
    parameters = tmp_path / "parameters.json"
    parameters.write_text(json.dumps(PARAMETERS))
    band = [f"tt={parameters}", f"slow_hot={tmp_path / 'slow_hot.json'}"]
    with pytest.raises(SystemExit, match="slow_hot.json is missing"):
        figures.main(arguments(tmp_path, parameters, CASES / "band_values.csv", band))


def test_values_without_band_rows_fail(tmp_path):
    parameters = tmp_path / "parameters.json"
    parameters.write_text(json.dumps(PARAMETERS))
    band = [f"tt={parameters}"]
    with pytest.raises(SystemExit, match="holds no band_edge_gain at tt"):
        figures.main(arguments(tmp_path, parameters, CASES / "band_values_no_edge.csv", band))
    split = ["--edge-values", str(CASES / "band_values_no_edge.csv")]
    with pytest.raises(SystemExit, match="band_values_no_edge.csv holds no band_edge_gain at tt"):
        figures.main(arguments(tmp_path, parameters, CASES / "band_values.csv", band) + split)
    split = ["--middle-row", "conv_gain_uncalibrated", "--middle-values", str(CASES / "band_values_no_edge.csv")]
    with pytest.raises(SystemExit, match="holds no conv_gain_uncalibrated at tt"):
        figures.main(arguments(tmp_path, parameters, CASES / "band_values.csv", band) + split)


def test_unknown_band_corner_fails(tmp_path):
    parameters = tmp_path / "parameters.json"
    parameters.write_text(json.dumps(PARAMETERS))
    with pytest.raises(SystemExit, match="the corner 'warm' is not among"):
        figures.main(arguments(tmp_path, parameters, CASES / "band_values.csv", [f"warm={parameters}"]))


def test_garbled_parameters_fail(tmp_path):
    parameters = tmp_path / "parameters.json"
    parameters.write_text(json.dumps(PARAMETERS))
    garbled = tmp_path / "slow_hot.json"
    garbled.write_text('{"i_tail": 8e-3,')
    band = [f"tt={parameters}", f"slow_hot={garbled}"]
    with pytest.raises(SystemExit, match="not valid JSON"):
        figures.main(arguments(tmp_path, parameters, CASES / "band_values.csv", band))


def test_curves_need_the_typical_parameters(tmp_path):
    options = ["--run", "test run", "--values", str(CASES / "band_values.csv"), "--only", "curves",
               "--out", str(tmp_path)]
    with pytest.raises(SystemExit, match="the curves need --parameters"):
        figures.main(options)


def test_band_alone_needs_a_corner(tmp_path):
    options = ["--run", "test run", "--values", str(CASES / "band_values.csv"), "--only", "band",
               "--out", str(tmp_path)]
    with pytest.raises(SystemExit, match="--band names no corner"):
        figures.main(options)


def test_figures_are_written(tmp_path, capsys):
    parameters = tmp_path / "parameters.json"
    parameters.write_text(json.dumps(PARAMETERS))
    band = [f"tt={parameters}", f"slow_hot={parameters}"]
    assert figures.main(arguments(tmp_path, parameters, CASES / "band_values.csv", band)) == 0
    output = capsys.readouterr().out
    for name in ("gain_over_if", "gain_over_lo_power", "output_over_input", "gain_over_band", "isolation_samples"):
        assert (tmp_path / f"{name}.png").stat().st_size > 0
    assert "model curves at tt, 27 C" in output
    assert "model over the band at slow_hot, 85 C, 40 points" in output
    assert "slow_hot: the model's lowest gain is" in output
