# logic runner and bench tests

import os

import pytest

from measure import logic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, logic.SOURCE)
BENCH = os.path.join(ROOT, logic.BENCH)
DECISION = "if (!comp) code <= code & ~trial;"
CODE_RESET = "code    <= '0;"


def changed_source(folder, old, new):
    """A copy of the logic in folder with old replaced by new."""
    text = open(SOURCE).read()
    assert old in text, f"{logic.SOURCE} no longer holds {old!r}"
    path = os.path.join(folder, "sar.sv")
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))
    return path


def icarus_bench(source, folder):
    """Failures and output of the self-checking bench against source, run in Icarus.

    Icarus runs the same bench source in well under a second, where the
    Verilator build that signoff runs takes about 20 s.
    """
    program = os.path.join(folder, "sar_bench.vvp")
    logic.run(["iverilog", "-g2012", "-o", program, BENCH, source], folder, "iverilog.log", 60,
              "the Icarus compile")
    output = logic.run(["vvp", "-n", program], folder, "bench.log", 60, "the bench")
    return logic.figures(output, ["failures", "cases_run"]), output


@pytest.mark.parametrize("kind", ["bench", "reset"])
def test_missing_source_fails_with_its_name(kind, tmp_path, capsys):
    missing = os.path.join(tmp_path, "rtl", "sar.sv")
    assert logic.main([kind, "--out", str(tmp_path / "run"), "--source", missing]) == 1
    error = capsys.readouterr().err
    assert f"the logic source {missing} is missing" in error


def test_no_run_folder_is_an_error(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["reset"]) == 1
    assert "give --out FOLDER" in capsys.readouterr().err


def test_missing_tool_is_an_error(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["reset", "--out", str(tmp_path / "run"), "--source", SOURCE,
                       "--test", os.path.join(ROOT, logic.RESET_TEST)]) == 1
    assert "iverilog, vvp not found on PATH" in capsys.readouterr().err


def test_absent_figure_line_is_an_error():
    with pytest.raises(logic.LogicError, match="no failures line"):
        logic.figures("sar_bench: FAIL case 1\ncases_run = 3\n", ["failures", "cases_run"])


def test_bench_passes_the_logic(tmp_path):
    found, _ = icarus_bench(SOURCE, str(tmp_path))
    assert found["failures"] == 0
    assert found["cases_run"] > 400


def test_bench_counts_a_wrong_answer(tmp_path):
    # a logic that never clears a trial bit answers 31 whatever comp says
    source = changed_source(str(tmp_path), DECISION, "")
    found, output = icarus_bench(source, str(tmp_path))
    assert found["failures"] > 0
    assert "code 31, expected 0" in output
    assert found["cases_run"] > 400


def test_reset_test_counts_unknown_outputs(tmp_path, capsys):
    # code left out of the reset stays unknown in all five bits
    source = changed_source(str(tmp_path), CODE_RESET, "")
    assert logic.main(["reset", "--out", str(tmp_path / "run"), "--source", source]) == 0
    assert "unknown_outputs = 5" in capsys.readouterr().out
