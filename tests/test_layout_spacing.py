# space beside wide lines

import json
import os
import subprocess

import pytest

from test_layout_buffer import python_with_klayout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# two lines side by side on one layer, drawn with layout/kit.py, then checked;
# arguments: layer, width of each line, their space, their run, all in um
PROBE = """
import json, sys
from pathlib import Path
sys.path.insert(0, "layout")
import klayout.db as db
from kit import Drawing, kit_paths, wide_space_faults
layer, first, second, space, run = sys.argv[1], *map(float, sys.argv[2:6])
layout = db.Layout()
layout.dbu = 0.001
drawing = Drawing(layout, "probe")
drawing.box(layer, 0, 0, first, run)
drawing.box(layer, first + space, 0, first + space + second, run)
rules = Path(sys.argv[6]) if len(sys.argv) > 6 else kit_paths()["rules"]
print(json.dumps(wide_space_faults(drawing, rules)))
"""


def faults(layer, first, second, space, run, *extra):
    arguments = [layer] + [f"{value:g}" for value in (first, second, space, run)] + list(extra)
    print(f"checking {layer}: lines {first} and {second} um wide, {space} um apart over {run} um")
    result = subprocess.run([python_with_klayout(), "-c", PROBE] + arguments, cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


@pytest.mark.parametrize("first, second, space, run, rules", [
    (1.4, 1.0, 0.21, 1.4, ["M2.e"]),    # the core's former quad joints: both lines wide
    (1.4, 0.3, 0.21, 1.4, ["M2.e"]),    # one line wide
    (1.4, 1.0, 0.24, 1.4, []),          # at the rule's space
    (0.3, 0.3, 0.21, 1.4, []),          # both narrow: M2.b's 0.21 um holds
    (1.4, 1.0, 0.21, 1.0, []),          # a run of 1.0 um is not more than 1.0 um
    (12.0, 12.0, 0.5, 12.0, ["M2.f"]),  # two lines over 10 um wide need 0.6 um
])
def test_metal2_space_beside_a_wide_line(first, second, space, run, rules):
    code, output, errors = faults("M2", first, second, space, run)
    assert code == 0, errors
    assert sorted({rule for rule, _, _ in json.loads(output)}) == rules


@pytest.mark.parametrize("space, rules", [(0.21, ["M1.e"]), (0.22, [])])
def test_metal1_takes_its_own_values(space, rules):
    code, output, errors = faults("M1", 1.4, 1.0, space, 1.4)
    assert code == 0, errors
    assert sorted({rule for rule, _, _ in json.loads(output)}) == rules


def test_place_is_the_middle_of_the_space():
    code, output, errors = faults("M2", 1.4, 1.0, 0.21, 1.4)
    assert code == 0, errors
    [(rule, x, y)] = json.loads(output)
    assert rule == "M2.e" and x == pytest.approx(1.505) and y == pytest.approx(0.7)


def test_rule_values_without_the_rule_fail(tmp_path):
    rules = tmp_path / "rules.json"
    rules.write_text(json.dumps({"drc_rules": {"M1_e": 0.22}}))
    code, _, errors = faults("M2", 1.4, 1.0, 0.21, 1.4, str(rules))
    assert code != 0 and "gives no M1_e, M1_e_w and M1_e_cr for M1.e" in errors


def test_unreadable_rule_values_fail(tmp_path):
    code, _, errors = faults("M2", 1.4, 1.0, 0.21, 1.4, str(tmp_path / "nokit.json"))
    assert code != 0 and "can't be read" in errors
