"""Tests of the calibrated-code table that the held-code benches share, and of its corner check."""

import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from measure import mixer, post
from test_measure import sine_run, write_raw

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TABLE = ROOT / "benches" / "lib" / "calibrated_code.spice"
LIMITS = ROOT / "signoff" / "dowqcal.limits.toml"
CROSSINGS = ROOT / "crossings" / "crossings.toml"
HELD_CODE_BENCHES = [ROOT / "benches" / "band_edge.sp", ROOT / "benches" / "lib" / "held_code_macro.spice"]
HELD_CODE_MACRO_BENCHES = [ROOT / "benches" / "port_impedance.sp", ROOT / "benches" / "common_mode_kick.sp"]


def limit_corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def crossing_corners():
    with open(CROSSINGS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def all_corners():
    """Every corner and crossing with its supply, temperature and crossing number."""
    corners = {name: (entry["vdd"], entry["temp"], 0) for name, entry in limit_corners().items()}
    for name, entry in crossing_corners().items():
        corners[name] = (entry["vdd"], entry["temp"], entry["params"]["crossing"])
    return corners


def table_block():
    """The table's parameter lines and the control block that holds the code table."""
    text = TABLE.read_text()
    found = re.findall(r"(?ms)^\.param crossing=0$.*?^\.endc$", text)
    assert len(found) == 1, "the table file must hold one code table block"
    return found[0]


def table_codes():
    """Corner and code of each row of the deck's table, as written."""
    block = table_block()
    names = re.search(r"(?m)^set table_corner = \((.*)\)$", block).group(1).split()
    codes = re.search(r"(?m)^compose table_code\s+values\s+(.*)$", block).group(1).split()
    assert len(names) == len(codes)
    return dict(zip(names, (int(code) for code in codes)))


def run_table(tmp_path, vdd, temperature, crossing=0):
    """Run the table block in a small circuit at vdd, temperature and crossing; the held code is v(code)."""
    deck = tmp_path / "table.sp"
    deck.write_text("\n".join([
        "calibrated code table",
        ".param fixed_code=0",
        "vcode code 0 {fixed_code}",
        "rcode code 0 1k",
        table_block(),
        ".control",
        "op",
        "print v(code)",
        ".endc",
        f".param vdd={vdd}",
        f".param crossing={crossing}",
        f".temp {temperature}",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    return result.returncode, result.stdout + result.stderr


def held_code(output):
    match = re.search(r"(?m)^v\(code\) = (\S+)$", output)
    return None if match is None else float(match.group(1))


def test_table_has_a_row_for_every_corner_and_crossing():
    codes = table_codes()
    print(f"code table: rows {codes}")
    assert sorted(codes) == sorted(all_corners())
    assert all(0 <= code <= 31 for code in codes.values())


def test_held_code_benches_include_the_table_before_their_analysis():
    for deck in HELD_CODE_BENCHES:
        text = deck.read_text()
        print(f"code table: {deck.name}")
        assert text.count(".include benches/lib/calibrated_code.spice") == 1
        table_at = text.index(".include benches/lib/calibrated_code.spice")
        assert ".control" not in text[:table_at]
        assert "held_code_convert.spice" not in text[:table_at]
    for deck in HELD_CODE_MACRO_BENCHES:
        text = deck.read_text()
        print(f"code table: {deck.name} through held_code_macro.spice")
        assert text.count(".include benches/lib/held_code_macro.spice") == 1
        assert ".control" not in text[:text.index(".include benches/lib/held_code_macro.spice")]


@pytest.mark.parametrize("corner", sorted(all_corners()))
def test_each_corner_holds_its_own_code(tmp_path, corner):
    vdd, temperature, crossing = all_corners()[corner]
    status, output = run_table(tmp_path, vdd, temperature, crossing)
    print(f"code table: {corner} at {vdd} V, {temperature} C, crossing {crossing}")
    assert status == 0, output
    assert f"code table: corner {corner}, code {table_codes()[corner]}" in output
    assert f"code = {table_codes()[corner]}" in output
    assert held_code(output) == table_codes()[corner]
    assert post.table_row(output) == (corner, table_codes()[corner])


@pytest.mark.parametrize("vdd, temperature, crossing", [(3.3, 50, 0), (3.0, 27, 0), (3.15, 27, 0), (3.45, 85, 0),
                                                        (3.3, 27, 1), (3.45, -20, 9)])
def test_unknown_corner_stops_the_run(tmp_path, vdd, temperature, crossing):
    status, output = run_table(tmp_path, vdd, temperature, crossing)
    print(f"code table: unknown corner {vdd} V, {temperature} C, crossing {crossing}, exit status {status}")
    assert status != 0
    assert re.search(r"(?m)^error: calibrated code: 0 rows of the code table match", output)
    assert "code =" not in output
    assert held_code(output) is None


def test_table_row_reads_the_one_line():
    assert post.table_row("Circuit: x\ncode table: corner slow_hot, code 9\ncode = 9\n") == ("slow_hot", 9)


@pytest.mark.parametrize("text", ["", "code = 9\n", (CASES / "band_edge_log_two_rows.log").read_text()])
def test_table_row_needs_exactly_one_line(text):
    with pytest.raises(mixer.MeasureError, match="code table lines, not one"):
        post.table_row(text)


def write_log(folder, corner):
    (folder / "run.log").write_text(f"code table: corner {corner}, code 9\n")


def test_post_fails_where_the_row_is_another_corners(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, "slow_cold")
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_devices_fast_passives")
    assert post.main(["convert", "--folder", str(tmp_path), "--no-vce", "--table-corner"]) == 1
    error = capsys.readouterr().err
    assert "matched the row of slow_cold at the corner slow_devices_fast_passives" in error


def test_post_fails_without_a_corner_or_a_log(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, "tt")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert post.main(["convert", "--folder", str(tmp_path), "--no-vce", "--table-corner"]) == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    (tmp_path / "run.log").unlink()
    assert post.main(["convert", "--folder", str(tmp_path), "--no-vce", "--table-corner"]) == 1
    assert "run.log" in capsys.readouterr().err


def write_run(folder, code):
    """A run at 50 GHz RF and 16 GHz IF with 12.04 dB of gain and code on the code nodes."""
    data = sine_run({
        "rf_source_p": [(5e-3, 50e9, 0.0)], "rf_source_n": [(-5e-3, 50e9, 0.0)],
        "load_p": [(10e-3, 16e9, 0.0)], "load_n": [(-10e-3, 16e9, 0.0)],
    }, step=1e-12)
    names = ["time", "v(rf_source_p)", "v(rf_source_n)", "v(load_p)", "v(load_n)", "v(vdd_lv)"]
    columns = [data["time"], data["rf_source_p"], data["rf_source_n"], data["load_p"], data["load_n"],
               np.full_like(data["time"], 1.08)]
    for bit in range(5):
        names.append(f"v(code{bit})")
        columns.append(np.full_like(data["time"], 1.08 * ((code >> bit) & 1)))
    write_raw(folder / "bench.raw", names, list(zip(*columns)))


@pytest.mark.parametrize("held, table", [(9, 9), (9, 11), (17, 9)])
def test_post_holds_the_code_nodes_to_the_table(tmp_path, monkeypatch, capsys, held, table):
    write_run(tmp_path, held)
    (tmp_path / "run.log").write_text(f"code table: corner slow_hot, code {table}\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_hot")
    options = ["convert", "--folder", str(tmp_path), "--no-vce", "--table-corner", "--rf", "50e9",
               "--intermediate", "16e9"]
    status = post.main(options)
    captured = capsys.readouterr()
    print(f"band_edge: code nodes {held}, table {table}, exit status {status}")
    if held == table:
        assert status == 0
        assert "gain_db = 12.04" in captured.out
    else:
        assert status == 1
        assert f"the code nodes hold {held} at the end of the run, not the table's {table}" in captured.err
        assert "gain_db" not in captured.out


def test_post_checks_the_row_before_reading_the_raw_file(tmp_path, monkeypatch, capsys):
    write_log(tmp_path, "tt")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert post.main(["convert", "--folder", str(tmp_path), "--no-vce", "--table-corner"]) == 1
    captured = capsys.readouterr()
    assert "the code table's row is that of tt" in captured.out
    assert "cannot read raw file" in captured.err


@pytest.mark.parametrize("held, table", [(11, 11), (11, 12), (14, 11)])
def test_post_holds_an_ac_decks_code_nodes_to_the_table(tmp_path, monkeypatch, capsys, held, table):
    (tmp_path / "run.log").write_text(f"code table: corner tt, code {table}\ncode = {table}\ncode_nodes = {held}\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    status = post.main(["held", "--folder", str(tmp_path), "--table-corner"])
    captured = capsys.readouterr()
    print(f"code table: AC deck with code nodes {held}, table {table}, exit status {status}")
    if held == table:
        assert status == 0
        assert f"the code nodes hold {held}" in captured.out
    else:
        assert status == 1
        assert f"the code nodes hold {held} at the operating point, not the table's {table}" in captured.err


@pytest.mark.parametrize("lines", ["", "code_nodes = 11\ncode_nodes = 11\n", "code_nodes = eleven\n"])
def test_post_needs_one_code_nodes_line(tmp_path, monkeypatch, capsys, lines):
    (tmp_path / "run.log").write_text("code table: corner tt, code 11\n" + lines)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert post.main(["held", "--folder", str(tmp_path), "--table-corner"]) == 1
    assert "code_nodes lines, not one" in capsys.readouterr().err


def test_post_held_needs_the_table_check(tmp_path, capsys):
    (tmp_path / "run.log").write_text("code table: corner tt, code 11\ncode_nodes = 11\n")
    assert post.main(["held", "--folder", str(tmp_path)]) == 1
    assert "held needs --table-corner" in capsys.readouterr().err
