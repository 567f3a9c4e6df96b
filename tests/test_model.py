"""Tests of the mixer model and its sweeps."""

import csv
import json
import math
import os
import re

import numpy as np
import pytest
from scipy import constants, optimize

from measure import mixer, model

# poles far above every tone, the buffer far from its current limit
FAR = {
    "i_tail": 6e-3, "r_emitter": 10.0, "r_load": 120.0, "f_pole": 1e12,
    "buffer_gain": 0.9, "buffer_rout": 20.0, "buffer_current": 1.0,
    "rf_gain": 0.7, "rf_pole": 2e12, "lo_gain": 0.6, "lo_pole": 3e12,
}

# the same with three distinct poles near the band
NEAR = dict(FAR, f_pole=15e9, rf_pole=60e9, lo_pole=30e9)

# no degeneration, poles in the band, the buffer far from its current limit
UNDEGENERATED = {
    "i_tail": 8e-3, "r_emitter": 0.0, "r_load": 100.0, "f_pole": 20e9,
    "buffer_gain": 0.85, "buffer_rout": 15.0, "buffer_current": 1.0,
    "rf_gain": 0.85, "rf_pole": 120e9, "lo_gain": 0.8, "lo_pole": 150e9,
}

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
NUMBER_AFTER_EQUALS = re.compile(r"=\s*[-+]?\.?\d")


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return model.compile_model(str(tmp_path_factory.mktemp("model")))


def thermal_voltage(celsius):
    return constants.k * (celsius + 273.15) / constants.e


def fundamental(amplitude):
    """Peak of the fundamental of tanh(amplitude sin)."""
    angle = np.linspace(0, 2 * np.pi, 20000, endpoint=False)
    return 2 * np.mean(np.tanh(amplitude * np.sin(angle)) * np.sin(angle))


def pole(frequency, corner):
    return 1 / math.sqrt(1 + (frequency / corner) ** 2)


def emf(dbm):
    """Differential peak EMF of a 100 ohm source with dbm available."""
    return math.sqrt(800 * 10 ** (dbm / 10 - 3))


def expected_gain_db(parameters, rf_hz, lo_hz, rf_dbm, lo_dbm, celsius=27.0):
    """Gain from the model's equations, with the buffer taken as linear."""
    two_vt = 2 * thermal_voltage(celsius)
    rf_base = parameters["rf_gain"] * pole(rf_hz, parameters["rf_pole"]) * emf(rf_dbm)
    lo_base = parameters["lo_gain"] * pole(lo_hz, parameters["lo_pole"]) * emf(lo_dbm)

    # transconductance and the RF tanh's compression
    denominator = parameters["i_tail"] * parameters["r_emitter"] + two_vt
    transconductance = parameters["i_tail"] / denominator
    compression = fundamental(rf_base / denominator) / (rf_base / denominator)

    # IF product of the RF tone with the LO tanh's fundamental
    product = fundamental(lo_base / two_vt) / 2

    core = (transconductance * compression * rf_base * parameters["r_load"] * product
            * pole(abs(rf_hz - lo_hz), parameters["f_pole"]))
    output = parameters["buffer_gain"] * core * 100 / (100 + 2 * parameters["buffer_rout"])
    return 10 * math.log10((output ** 2 / 200) / (emf(rf_dbm) ** 2 / 800))


def undegenerated_p1db_dbm(parameters, rf_hz, celsius=27.0):
    """Available RF power where tanh(v_rf / 2 v_T) compresses its fundamental by 1 dB from -40 dBm."""
    two_vt = 2 * thermal_voltage(celsius)
    attenuation = parameters["rf_gain"] * pole(rf_hz, parameters["rf_pole"])
    reference = attenuation * emf(model.SMALL_DBM) / two_vt
    target = fundamental(reference) / reference * 10 ** (-1 / 20)
    amplitude = optimize.brentq(lambda x: fundamental(x) / x - target, reference, 50.0, xtol=1e-9)
    source = amplitude * two_vt / attenuation
    return 10 * math.log10(source ** 2 / 800) + 30


def write_parameters(folder, parameters):
    path = os.path.join(folder, "parameters.json")
    with open(path, "w") as handle:
        json.dump(parameters, handle)
    return path


def test_emf_of_available_power():
    # 0 dBm from 100 ohm is a 0.894 V differential peak EMF
    assert model.emf_amplitude(0.0) == pytest.approx(0.8944, abs=1e-4)
    assert mixer.available_power(model.emf_amplitude(-6.0), 100.0) == pytest.approx(10 ** -0.6 * 1e-3)


@pytest.mark.parametrize("parameters, celsius, lo_dbm", [
    (FAR, 27.0, -6.0), (FAR, 85.0, -14.0), (FAR, -20.0, -10.0), (NEAR, 27.0, -14.0)])
def test_small_signal_gain_known_answer(osdi, tmp_path, parameters, celsius, lo_dbm):
    print(f"test: gain at {celsius:g} C with the LO at {lo_dbm:g} dBm")
    found = model.gain_db(parameters, 42e9, 30e9, -40.0, lo_dbm, osdi=osdi, temperature=celsius,
                          folder=str(tmp_path))
    expected = expected_gain_db(parameters, 42e9, 30e9, -40.0, lo_dbm, celsius)
    assert found == pytest.approx(expected, abs=0.02)


def test_sweep_command_figures_without_degeneration(osdi, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    path = write_parameters(str(tmp_path), UNDEGENERATED)
    assert model.main(["sweep", "--parameters", path, "--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()

    # figures and progress lines
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        else:
            assert not NUMBER_AFTER_EQUALS.search(line), line
    assert set(figures) == {"gain_db", "p1db_in_dbm", "flatness_db", "gain_lo12_db"}

    # each against the equations
    band = [expected_gain_db(UNDEGENERATED, 30e9 + intermediate, 30e9, -40.0, -6.0)
            for intermediate in np.arange(8e9, 16.5e9, 1e9)]
    assert figures["gain_db"] == pytest.approx(expected_gain_db(UNDEGENERATED, 42e9, 30e9, -40.0, -6.0),
                                               abs=0.02)
    assert figures["gain_lo12_db"] == pytest.approx(
        expected_gain_db(UNDEGENERATED, 42e9, 30e9, -40.0, -12.0), abs=0.02)
    assert figures["flatness_db"] == pytest.approx(max(band) - min(band), abs=0.02)
    assert figures["p1db_in_dbm"] == pytest.approx(undegenerated_p1db_dbm(UNDEGENERATED, 50e9), abs=0.05)


def test_curves_command(osdi, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    path = write_parameters(str(tmp_path), UNDEGENERATED)
    assert model.main(["curves", "--parameters", path, "--out", str(tmp_path)]) == 0

    def rows(name):
        with open(tmp_path / f"{name}.csv") as handle:
            return [[float(value) for value in row] for row in list(csv.reader(handle))[1:]]

    # gain over IF and over LO power
    for intermediate, gain in rows("gain_over_if"):
        expected = expected_gain_db(UNDEGENERATED, 30e9 + intermediate, 30e9, -40.0, -6.0)
        assert gain == pytest.approx(expected, abs=0.02)
    levels = rows("gain_over_lo_power")
    assert [level for level, _ in levels] == list(np.arange(-18.0, 0.5, 1.0))
    for level, gain in levels:
        assert gain == pytest.approx(expected_gain_db(UNDEGENERATED, 42e9, 30e9, -40.0, level), abs=0.02)

    # IF power over RF power
    transfer = rows("output_over_input")
    assert len(transfer) == 36
    for level, output in transfer:
        expected = level + expected_gain_db(UNDEGENERATED, 50e9, 34e9, level, -6.0)
        assert output == pytest.approx(expected, abs=0.03)


def test_buffer_current_limits_the_output(osdi, tmp_path):
    # A side limited to 1 mA puts at most 0.1 V across 100 ohm, so the IF
    # peak stays below the fundamental of that square wave.
    limited = dict(UNDEGENERATED, buffer_current=1e-3)
    results = model.run_points(limited, [(50e9, 34e9, 0.0, -6.0)], osdi=osdi, folder=str(tmp_path))
    ceiling = 10 * math.log10((4 / math.pi * 0.1) ** 2 / 200) + 30
    assert results[0].if_dbm < ceiling
    assert results[0].if_dbm > ceiling - 6


def test_compression_point_interpolates():
    powers = np.arange(-40.0, 1.0, 1.0)
    gains = 10 - np.where(powers > -20, 0.25 * (powers + 20), 0.0)
    assert model.compression_point(powers, gains) == pytest.approx(-16.0)


def test_compression_point_takes_the_first_crossing():
    powers = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert model.compression_point(powers, [5.0, 4.5, 3.5, 4.2, 3.0]) == pytest.approx(1.5)
    assert model.compression_point(powers, [5.0, 4.2, 4.5, 3.5, 3.0]) == pytest.approx(2.5)


def test_compression_point_beyond_the_sweep_fails():
    with pytest.raises(mixer.MeasureError, match="beyond the sweep"):
        model.compression_point([0.0, 1.0, 2.0], [5.0, 4.8, 4.5])


def test_point_that_does_not_fit_the_window_fails(osdi, tmp_path):
    with pytest.raises(model.ModelError, match="whole periods"):
        model.gain_db(FAR, 42.5e9, 30e9, -40.0, -6.0, osdi=osdi, folder=str(tmp_path))


def test_missing_compiled_model_fails(tmp_path):
    with pytest.raises(model.ModelError, match="does not exist"):
        model.gain_db(FAR, 42e9, 30e9, -40.0, -6.0, osdi=str(tmp_path / "none.osdi"))


def test_garbled_compiled_model_fails(tmp_path):
    library = tmp_path / "mixer.osdi"
    library.write_text("not a library\n")
    with pytest.raises(model.deck.DeckError, match="osdi"):
        model.gain_db(FAR, 42e9, 30e9, -40.0, -6.0, osdi=str(library))


def test_missing_model_source_fails(tmp_path):
    with pytest.raises(model.ModelError, match="does not exist"):
        model.compile_model(str(tmp_path), source=str(tmp_path / "none.va"))


def test_corner_temperature_from_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert model.corner_temperature() == 85.0
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(model.ModelError, match="not a temperature"):
        model.corner_temperature()
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert model.corner_temperature() == 27.0


def test_zero_degeneration_is_accepted():
    assert model.check_parameters(UNDEGENERATED)["r_emitter"] == 0.0


def replaced(name, value):
    parameters = dict(FAR)
    parameters[name] = value
    return parameters


def without(name):
    parameters = dict(FAR)
    del parameters[name]
    return parameters


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the parameter file"),
    ("", "not valid JSON"),
    ('{"i_tail": 8e-3,', "not valid JSON"),
    ("[8e-3, 12.5]", "JSON object"),
    (json.dumps(without("f_pole")), "missing parameter f_pole"),
    (json.dumps(replaced("r_emiter", 12.5)), "unknown parameter r_emiter"),
    (json.dumps(replaced("r_load", "100")), "r_load is '100', not a number"),
    (json.dumps(replaced("buffer_gain", True)), "buffer_gain is True, not a number"),
    (json.dumps(replaced("i_tail", None)), "i_tail is None, not a number"),
    (json.dumps(replaced("rf_pole", float("nan"))), "rf_pole is nan, not a finite number"),
    (json.dumps(replaced("lo_pole", 0)), "lo_pole is 0, and it must be positive"),
    (json.dumps(replaced("r_emitter", -1.0)), "r_emitter is -1.0, and it must not be negative"),
])
def test_bad_parameter_file_fails(tmp_path, capsys, text, message):
    path = tmp_path / "parameters.json"
    if text is not None:
        path.write_text(text)
    assert model.main(["sweep", "--parameters", str(path), "--out", str(tmp_path / "out")]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert not any(FIGURE.match(line) for line in captured.out.splitlines())
