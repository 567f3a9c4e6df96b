import math
import os

import numpy as np
import pytest

from measure import deck, model_bench


def trial_lines(margins):
    return "\n".join(f"trial {code} {margin} 0.4" for code, margin in enumerate(margins))


def test_trimmed_code_is_highest_kept():
    margins = [0.01 - 0.001 * code for code in range(32)]
    assert model_bench.trimmed_code(trial_lines(margins)) == 9
    assert model_bench.trimmed_code(trial_lines([-0.001] * 32)) == 0
    assert model_bench.trimmed_code(trial_lines([0.001] * 32)) == 31


def test_trimmed_code_rejects_missing_and_non_monotonic():
    with pytest.raises(deck.DeckError, match="no margin"):
        model_bench.trimmed_code(trial_lines([0.01] * 31))
    margins = [0.01] * 5 + [-0.01] * 5 + [0.01] + [-0.01] * 21
    with pytest.raises(deck.DeckError, match="monotonic"):
        model_bench.trimmed_code(trial_lines(margins))


def test_single_pole_fit_known_answer():
    frequency = np.linspace(35e9, 50e9, 16)
    ratio = 0.9 / np.sqrt(1 + (frequency / 70e9) ** 2)
    gain, pole = model_bench.fit_single_pole(frequency, ratio.astype(complex))
    assert gain == pytest.approx(0.9, rel=1e-6)
    assert pole == pytest.approx(70e9, rel=1e-6)


def test_single_pole_fit_without_roll_off():
    frequency = np.linspace(35e9, 50e9, 16)
    gain, pole = model_bench.fit_single_pole(frequency, np.full(16, 0.8 + 0j))
    assert gain == pytest.approx(0.8)
    assert pole == model_bench.NO_POLE_HZ


def test_pole_frequency_of_an_rc_node():
    frequency = np.logspace(9, 11, 81)
    impedance = 100 / (1 + 1j * frequency / 20e9)
    assert model_bench.pole_frequency(frequency, impedance) == pytest.approx(20e9, rel=0.01)
    with pytest.raises(deck.DeckError, match="never falls"):
        model_bench.pole_frequency(frequency, np.full(81, 100 + 0j))


def test_small_signal_slope():
    sweep = np.linspace(-0.02, 0.02, 9)
    assert model_bench.small_signal_slope(sweep, 0.05 * sweep) == pytest.approx(0.05)
    with pytest.raises(deck.DeckError, match="straddle"):
        model_bench.small_signal_slope(np.linspace(0.005, 0.02, 4), np.zeros(4))


def test_parameters_from_runs(tmp_path):
    # files as the decks write them, for a pair of 40 mS at DC and 30 mS at RF
    frequency = np.linspace(35e9, 50e9, 16)
    write = lambda name, x, y: np.savetxt(tmp_path / name, np.column_stack([x, y.real, y.imag]))
    write("rf_ratio.txt", frequency, np.full(16, 0.9 + 0j))
    write("transconductance.txt", frequency, np.full(16, 0.03 + 0j))
    lo = np.linspace(27e9, 34e9, 8)
    write("lo_ratio.txt", lo, np.full(8, 0.95 + 0j))
    node = np.logspace(9, 11, 81)
    write("core_node.txt", node, 100 / (1 + 1j * node / 20e9))
    write("buffer_gain.txt", np.array([12e9]), np.array([0.9 + 0.1j]))
    write("buffer_output.txt", np.array([12e9]), np.array([8 + 6j]))
    sweep = np.linspace(-0.02, 0.02, 9)
    np.savetxt(tmp_path / "pair_dc.txt", np.column_stack([sweep, 0.04 * sweep]))

    point = {"tail": 8e-3, "drop": 0.4, "follower_p": 7e-3, "follower_n": 6.5e-3}
    found = model_bench.parameters_from_runs(point, str(tmp_path), 27.0)
    thermal = model_bench.BOLTZMANN_OVER_CHARGE * 300.15
    assert found["r_emitter"] == pytest.approx(25 - 2 * thermal / 8e-3)
    assert found["r_load"] == pytest.approx(100)
    assert found["rf_gain"] == pytest.approx(0.9 * 0.03 / 0.04)
    assert found["f_pole"] == pytest.approx(20e9, rel=0.01)
    assert found["buffer_current"] == pytest.approx(6.5e-3)
    assert found["buffer_gain"] == pytest.approx(abs(0.9 + 0.1j))
    assert found["buffer_rout"] == pytest.approx(10)

    os.remove(tmp_path / "pair_dc.txt")
    with pytest.raises(deck.DeckError, match="cannot read"):
        model_bench.parameters_from_runs(point, str(tmp_path), 27.0)
    with pytest.raises(deck.DeckError, match="printed no follower_n"):
        model_bench.parameters_from_runs({"tail": 8e-3, "drop": 0.4, "follower_p": 7e-3}, str(tmp_path), 27.0)


def test_garbled_data_file_fails(tmp_path):
    (tmp_path / "rf_ratio.txt").write_text("35e9 not-a-number 0\n")
    with pytest.raises(deck.DeckError, match="cannot read"):
        model_bench.read_complex(str(tmp_path / "rf_ratio.txt"))
