import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "if_buffer.py")


def python_with_klayout():
    executable = os.environ.get("PYTHON_EXE")
    if not executable:
        pytest.fail("PYTHON_EXE is not set; it names the Python that has the klayout module")
    return executable


def run(arguments, environment=None):
    print(f"running layout/if_buffer.py {' '.join(arguments)}")
    result = subprocess.run([python_with_klayout(), SCRIPT] + arguments, cwd=ROOT, capture_output=True, text=True,
                            env=environment, timeout=120)
    return result.returncode, result.stdout + result.stderr


def test_draws_the_buffer_within_the_current_limits(tmp_path):
    code, output = run(["--out", str(tmp_path)])
    assert code == 0, output
    assert (tmp_path / "if_buffer.gds").stat().st_size > 0
    assert "worst DC current density" in output and " over " not in output
    for port in ("if_p", "if_n", "out_p", "out_n", "vdd", "vss", "vg_tail"):
        assert f"  {port} " in output


def test_refuses_a_schematic_with_other_devices(tmp_path):
    code, output = run(["--out", str(tmp_path), "--schematics", os.path.join(ROOT, "tests", "cases", "buffer_diode_nx4")])
    assert code != 0
    assert "diodes of Nx [8, 4]" in output
    assert not (tmp_path / "if_buffer.gds").exists()


def test_refuses_a_missing_schematic(tmp_path):
    code, output = run(["--out", str(tmp_path), "--schematics", str(tmp_path)])
    assert code != 0 and "is missing" in output


def test_refuses_a_missing_kit(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    code, output = run(["--out", str(tmp_path)], environment)
    assert code != 0 and "nokit" in output and "is missing" in output


def test_refuses_an_unset_kit(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    code, output = run(["--out", str(tmp_path)], environment)
    assert code != 0 and "PDK_ROOT is not set" in output


def test_needs_the_klayout_module(tmp_path):
    # an interpreter started with -S and an empty path finds no site packages, so no klayout
    environment = dict(os.environ, PYTHONPATH="")
    result = subprocess.run([sys.executable, "-S", SCRIPT, "--out", str(tmp_path)], cwd=ROOT, capture_output=True,
                            text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert "klayout module is missing" in result.stdout + result.stderr
