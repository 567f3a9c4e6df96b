"""Tests of the common-mode ring-down measurement."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import ringdown
from measure.mixer import MeasureError
from test_measure import write_raw

CASES = Path(__file__).resolve().parent / "cases"
KICK_AT = 1e-9
STOP = 13e-9
CODE = 11
NODES = ["rf_p", "rf_n", "lo_p", "lo_n", "vdd_lv", "en", "code0", "code1", "code2", "code3", "code4"]


def sustained(time):
    """0.4 V peak to peak at 12.4 GHz from the kick on."""
    after = time >= KICK_AT
    return np.where(after, 0.2 * np.sin(2 * np.pi * 12.4e9 * (time - KICK_AT)), 0.0)


def decaying(time):
    """10 mV at 22 GHz from the kick on, decaying with 1 ns."""
    after = time >= KICK_AT
    return np.where(after, 0.01 * np.exp(-(time - KICK_AT) / 1e-9) * np.sin(2 * np.pi * 22e9 * (time - KICK_AT)), 0.0)


def tones(time):
    """Even harmonics and the IF in the common mode, as an LO and an RF running make them."""
    return {"rf": 0.003 * np.cos(2 * np.pi * 84e9 * time) + 0.002 * np.cos(2 * np.pi * 12e9 * time),
            "lo": 0.05 * np.cos(2 * np.pi * 60e9 * time)}


def expected_pp(function, start, end):
    """Peak to peak of the formula itself on a grid of 10 fs, its straight-line trend taken off."""
    time = np.arange(start, end, 1e-14)
    values = function(time)
    return float(np.ptp(values - np.polyval(np.polyfit(time - start, values, 1), time - start)))


def relaxing(time):
    """A 20 mV ring at 30 GHz that dies in 100 ps on a 4 mV step that returns with 11 ns."""
    after = time >= KICK_AT
    since = time - KICK_AT
    return np.where(after, 0.02 * np.exp(-since / 1e-10) * np.sin(2 * np.pi * 30e9 * since)
                    + 0.004 * np.exp(-since / 11e-9), 0.0)


def write_run(path, common, step=0.5e-12, leave_out=(), points=None):
    """A raw file whose pins carry the given common modes under differential tones, at code 11 with en high."""
    time = np.linspace(0.0, STOP, int(round(STOP / step)) + 1)
    differential = {"rf": 0.02 * np.sin(2 * np.pi * 42e9 * time), "lo": 0.3 * np.sin(2 * np.pi * 30e9 * time)}
    level = {"rf": 1.73, "lo": 2.79}
    columns = {}
    for port in ("rf", "lo"):
        columns[f"{port}_p"] = level[port] + common[port](time) + differential[port] / 2
        columns[f"{port}_n"] = level[port] + common[port](time) - differential[port] / 2
    columns["vdd_lv"] = np.full_like(time, 1.2)
    columns["en"] = np.full_like(time, 1.2)
    for bit in range(5):
        columns[f"code{bit}"] = np.full_like(time, 1.2 * ((CODE >> bit) & 1))
    names = [name for name in NODES if name not in leave_out]
    rows = list(zip(time, *(columns[name] for name in names)))
    write_raw(path, ["time", *(f"v({name})" for name in names)], rows, points=points)


def idle_folder(tmp_path, **options):
    shutil.copy(CASES / "ringdown_idle_run.log", tmp_path / "run.log")
    write_run(tmp_path / "kicked.raw", {"rf": sustained, "lo": decaying}, **options)
    return tmp_path


def converting_folder(tmp_path):
    shutil.copy(CASES / "ringdown_converting_run.log", tmp_path / "run.log")
    write_run(tmp_path / "reference.raw", {port: (lambda time, port=port: tones(time)[port]) for port in ("rf", "lo")},
              step=0.4e-12)
    write_run(tmp_path / "kicked.raw", {"rf": lambda time: tones(time)["rf"] + sustained(time),
                                        "lo": lambda time: tones(time)["lo"] + decaying(time)})
    return tmp_path


def run(folder, capsys, corner="tt"):
    status = ringdown.main(["measure", "--folder", str(folder), "--corner", corner])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return status, figures, captured


def check_known_answer(figures):
    early = (KICK_AT + 0.05e-9, KICK_AT + 2.05e-9)
    late = (STOP - 2e-9, STOP)
    print(f"ringdown test: rf early {figures['rf_early_pp_v']:.6g} V, late {figures['rf_late_pp_v']:.6g} V")
    assert figures["rf_early_pp_v"] == pytest.approx(expected_pp(sustained, *early), rel=2e-3)
    assert figures["rf_late_pp_v"] == pytest.approx(expected_pp(sustained, *late), rel=2e-3)
    assert figures["rf_rings_down"] == 0
    assert figures["rf_late_ghz"] == pytest.approx(12.4, abs=0.1)
    print(f"ringdown test: lo early {figures['lo_early_pp_v']:.6g} V, late {figures['lo_late_pp_v']:.6g} V")
    assert figures["lo_early_pp_v"] == pytest.approx(expected_pp(decaying, *early), rel=2e-3)
    assert figures["lo_late_pp_v"] < 3e-6
    assert figures["lo_late_pp_v"] == pytest.approx(expected_pp(decaying, *late), abs=2e-6)
    assert figures["lo_rings_down"] == 1
    assert figures["lo_early_ghz"] == pytest.approx(22.0, abs=0.2)


def test_idle_case_of_known_answer(tmp_path, capsys):
    status, figures, captured = run(idle_folder(tmp_path), capsys)
    assert status == 0, captured.err
    check_known_answer(figures)
    assert figures["rf_before_pp_v"] < 1e-9 and figures["lo_before_pp_v"] < 1e-9
    assert "lo_tones_late_pp_v" not in figures


def test_slow_return_of_the_kick_is_no_oscillation(tmp_path, capsys):
    shutil.copy(CASES / "ringdown_idle_run.log", tmp_path / "run.log")
    write_run(tmp_path / "kicked.raw", {"rf": relaxing, "lo": sustained})
    status, figures, captured = run(tmp_path, capsys)
    print(f"ringdown test: relaxing rf early {figures['rf_early_pp_v']:.6g} V, late {figures['rf_late_pp_v']:.6g} V")
    assert status == 0, captured.err
    assert figures["rf_early_pp_v"] == pytest.approx(expected_pp(relaxing, KICK_AT + 0.05e-9, KICK_AT + 2.05e-9),
                                                     rel=2e-3)
    assert figures["rf_late_pp_v"] < 1e-5
    assert figures["rf_rings_down"] == 1
    assert figures["lo_rings_down"] == 0


def test_converting_case_takes_the_tones_off(tmp_path, capsys):
    status, figures, captured = run(converting_folder(tmp_path), capsys)
    assert status == 0, captured.err
    check_known_answer(figures)
    print(f"ringdown test: lo tones {figures['lo_tones_late_pp_v']:.6g} V, floor {figures['lo_before_pp_v']:.3g} V")
    assert figures["lo_tones_late_pp_v"] == pytest.approx(0.1, rel=1e-3)
    assert figures["rf_tones_late_pp_v"] == pytest.approx(expected_pp(lambda time: tones(time)["rf"], STOP - 2e-9, STOP),
                                                          rel=2e-3)
    assert figures["lo_before_pp_v"] < 1e-6 and figures["rf_before_pp_v"] < 1e-6
    print(f"ringdown test: outside the tones rf {figures['rf_tones_aperiodic_pp_v']:.3g} V, "
          f"lo {figures['lo_tones_aperiodic_pp_v']:.3g} V")
    assert figures["rf_tones_aperiodic_pp_v"] < 1e-6 and figures["lo_tones_aperiodic_pp_v"] < 1e-6
    assert figures["lo_differential_late_pp_v"] == pytest.approx(0.6, rel=1e-3)


def test_oscillation_in_both_runs_does_not_ring_down(tmp_path, capsys):
    folder = converting_folder(tmp_path)
    locked = {"rf": lambda time: tones(time)["rf"] + 0.05 * np.sin(2 * np.pi * 22e9 * time),
              "lo": lambda time: tones(time)["lo"]}
    write_run(folder / "reference.raw", locked, step=0.4e-12)
    write_run(folder / "kicked.raw", {"rf": lambda time: locked["rf"](time) + decaying(time),
                                      "lo": lambda time: locked["lo"](time) + decaying(time)})
    status, figures, captured = run(folder, capsys)
    assert status == 0, captured.err
    print(f"ringdown test: rf outside the tones {figures['rf_tones_aperiodic_pp_v']:.4g} V")
    assert figures["rf_late_pp_v"] < 3e-6
    assert figures["rf_tones_aperiodic_pp_v"] == pytest.approx(0.2 * abs(np.sin(np.pi * 22e9 / 6e9)), rel=2e-3)
    assert figures["rf_rings_down"] == 0
    assert figures["lo_rings_down"] == 1


def test_criterion_is_a_tenth_of_early():
    assert ringdown.rings_down(1.0, 0.1)
    assert not ringdown.rings_down(1.0, 0.11)
    assert not ringdown.rings_down(0.1, 1.0)
    assert ringdown.rings_down(1.0, 0.05, aperiodic=0.1)
    assert not ringdown.rings_down(1.0, 0.05, aperiodic=0.11)


def test_common_period_of_the_tones():
    assert ringdown.common_period(42e9, 30e9) == pytest.approx(1 / 6e9)
    with pytest.raises(MeasureError, match="no period"):
        ringdown.common_period(42.1e9, 30e9)


def test_windows_must_lie_apart_in_the_run():
    spans = ringdown.windows(KICK_AT, STOP)
    assert spans["early"] == pytest.approx((1.05e-9, 3.05e-9))
    assert spans["late"] == pytest.approx((11e-9, 13e-9))
    with pytest.raises(MeasureError, match="too short"):
        ringdown.windows(KICK_AT, 4e-9)
    with pytest.raises(MeasureError, match="before"):
        ringdown.windows(0.2e-9, STOP)


def test_missing_node_fails(tmp_path, capsys):
    status, _, captured = run(idle_folder(tmp_path, leave_out=("lo_n",)), capsys)
    print(f"ringdown test: {captured.err.strip()}")
    assert status == 1
    assert "no vector lo_n" in captured.err


def test_missing_raw_file_fails(tmp_path, capsys):
    shutil.copy(CASES / "ringdown_idle_run.log", tmp_path / "run.log")
    status, _, captured = run(tmp_path, capsys)
    assert status == 1
    assert "cannot read raw file" in captured.err


def test_converting_case_without_its_reference_fails(tmp_path, capsys):
    folder = converting_folder(tmp_path)
    (folder / "reference.raw").unlink()
    status, _, captured = run(folder, capsys)
    assert status == 1
    assert "reference.raw" in captured.err


def test_garbled_raw_file_fails(tmp_path, capsys):
    shutil.copy(CASES / "ringdown_idle_run.log", tmp_path / "run.log")
    shutil.copy(CASES / "ringdown_garbled_raw.txt", tmp_path / "kicked.raw")
    status, _, captured = run(tmp_path, capsys)
    print(f"ringdown test: {captured.err.strip()}")
    assert status == 1
    assert "garbled" in captured.err


def test_raw_file_cut_short_fails(tmp_path, capsys):
    status, _, captured = run(idle_folder(tmp_path, points=26002), capsys)
    assert status == 1
    assert "cut short" in captured.err


def test_run_that_ends_early_fails(tmp_path, capsys):
    shutil.copy(CASES / "ringdown_idle_run.log", tmp_path / "run.log")
    levels = [1.73, 1.73, 2.79, 2.79, 1.2, 1.2, *(1.2 * ((CODE >> bit) & 1) for bit in range(5))]
    write_raw(tmp_path / "kicked.raw", ["time", *(f"v({name})" for name in NODES)],
              [(index * 1e-9, *levels) for index in range(10)])
    status, _, captured = run(tmp_path, capsys)
    assert status == 1
    assert "not 0 to" in captured.err


def test_log_without_case_line_fails(tmp_path, capsys):
    folder = idle_folder(tmp_path)
    shutil.copy(CASES / "ringdown_no_case_run.log", folder / "run.log")
    status, _, captured = run(folder, capsys)
    assert status == 1
    assert "0 common mode kick lines" in captured.err


def test_other_corner_fails(tmp_path, capsys):
    status, _, captured = run(idle_folder(tmp_path), capsys, corner="slow_cold")
    assert status == 1
    assert "row of tt at the corner slow_cold" in captured.err


def write_case(out, name, status, figures):
    (out / f"{name}.status").write_text(f"{status} 150\n")
    folder = out / name / "spec" / "common_mode_kick" / "point"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))


def test_table_marks_each_case_and_fails_on_a_missing_one(tmp_path):
    figures = {"rf_before_pp_v": 0, "rf_early_pp_v": 0.004, "rf_late_pp_v": 0.0001, "rf_rings_down": 1,
               "rf_late_ghz": 12.4, "lo_before_pp_v": 0, "lo_early_pp_v": 1.5, "lo_late_pp_v": 1.6,
               "lo_rings_down": 0, "lo_late_ghz": 22.1}
    write_case(tmp_path, "tt-1n-idle", 0, figures)
    report = tmp_path / "table.md"
    arguments = ["table", "--out", str(tmp_path), "--corners", "tt", "--inductances", "1n", "--report", str(report)]
    assert ringdown.main(arguments + ["--modes", "idle"]) == 0
    text = report.read_text(encoding="utf-8")
    print(text)
    assert "| tt | 1 nH | idle | 4 mV | 100 µV | yes | 1500 mV | 1600 mV | no, 22.1 GHz | 2.5 min |" in text
    assert ringdown.main(arguments + ["--modes", "idle", "converting"]) == 1
    assert "run failed" in report.read_text(encoding="utf-8")
