import os
import re

import pytest

from measure import netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "cells")
LEAVES = ["mixer_core", "if_buffer", "tail_dac", "replica", "sense", "comparator", "bias"]
DRAWN = ["mixer_core", "replica", "if_buffer"]
KIT_DEVICES = {"npn13g2", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
               "rsil", "rhigh", "rppd", "cap_cmim"}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


def cell_text(name):
    return open(os.path.join(CELLS, f"{name}.spice")).read()


def wire_load_lines(text):
    """Lines after the estimated wire loads label, up to the end of the subcircuit."""
    lines = text.lower().splitlines()
    for index, line in enumerate(lines):
        if line.strip() == "* estimated wire loads":
            return [line for line in lines[index + 1:] if line.strip() and not line.startswith("*")]
    return []


@pytest.mark.parametrize("name", LEAVES)
def test_leaf_holds_only_kit_devices(name):
    text = cell_text(name)
    library = netlist.subcircuits(text)
    assert list(library) == [name]
    for tokens in library[name]["instances"]:
        cell = [token for token in tokens if "=" not in token][-1]
        assert cell in KIT_DEVICES, f"{name}: {tokens[0]} is a {cell}"
    loads = wire_load_lines(text)
    for line in netlist.logical_lines(text):
        first = line.split()[0]
        if first.startswith((".", "x")):
            continue
        assert first.startswith("c") and line in loads, f"{name}: {line} is not a kit device"


@pytest.mark.parametrize("name", LEAVES)
def test_every_mos_has_junction_areas_and_no_copies(name):
    for tokens in netlist.subcircuits(cell_text(name))[name]["instances"]:
        cell = [token for token in tokens if "=" not in token][-1]
        parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
        if cell in MOS:
            for key in ("as", "ad", "ps", "pd"):
                assert key in parameters, f"{name}: {tokens[0]} has no {key}"
        assert parameters.get("m", "1") == "1", f"{name}: {tokens[0]} is made of m copies"


@pytest.mark.parametrize("name", [leaf for leaf in LEAVES if leaf not in DRAWN])
def test_leaf_keeps_its_wire_loads_apart(name):
    loads = wire_load_lines(cell_text(name))
    assert loads, f"{name} has no estimated wire loads"
    assert all(re.match(r"cw_\S+ \S+ \S+ \S+$", line) for line in loads[:-1])


@pytest.mark.parametrize("name", DRAWN)
def test_drawn_cell_has_no_wire_loads(name):
    # the extracted netlist carries the drawn wiring, so estimates would count it twice
    assert not wire_load_lines(cell_text(name))
    assert not any(line.split()[0].startswith("c") for line in netlist.logical_lines(cell_text(name)))


def test_core_devices_are_separate_instances_on_split_tails():
    instances = netlist.subcircuits(cell_text("mixer_core"))["mixer_core"]["instances"]
    bases = {"base_p": 0, "base_n": 0, "lo_p": 0, "lo_n": 0}
    for tokens in instances:
        if tokens[-2 if "=" in tokens[-1] else -1] == "npn13g2":
            bases[tokens[2]] += 1
    assert bases == {"base_p": 4, "base_n": 4, "lo_p": 4, "lo_n": 4}
    capacitors = [tokens for tokens in instances if "cap_cmim" in tokens]
    bridge = [tokens for tokens in capacitors if sorted(tokens[1:3]) == ["tail_n", "tail_p"]]
    assert len(bridge) == 1

    # one bypass between the emitters of each p and n pair, none to the tails,
    # and two bottom plates (the second node) on each side
    bypasses = [tuple(tokens[1:3]) for tokens in capacitors if tokens not in bridge]
    assert sorted(tuple(sorted(nodes)) for nodes in bypasses) == [(f"en{k}", f"ep{k}") for k in range(1, 5)]
    assert sorted(bottom[:2] for _, bottom in bypasses) == ["en", "en", "ep", "ep"]


def test_core_bases_sit_behind_their_stoppers():
    instances = netlist.subcircuits(cell_text("mixer_core"))["mixer_core"]["instances"]
    stoppers = sorted(tuple(tokens[1:3]) for tokens in instances if "rppd" in tokens)
    assert stoppers == [("rf_n", "base_n"), ("rf_p", "base_p")]


def test_macro_uses_every_leaf_once():
    library = netlist.subcircuits(cell_text("dowqcal"))
    used = [[token for token in tokens if "=" not in token][-1] for tokens in library["dowqcal"]["instances"]]
    assert sorted(used) == sorted(LEAVES + ["if_run"])


def test_if_run_holds_only_wire_loads():
    # the top cell's IF run is an estimate until the top cell is drawn
    library = netlist.subcircuits(cell_text("dowqcal"))
    assert library["if_run"]["ports"] == ["if_p", "if_n", "vss"]
    assert library["if_run"]["instances"] == []
    lines = [line for line in netlist.logical_lines(cell_text("dowqcal")) if line.startswith("cw_")]
    assert sorted(line.split()[0] for line in lines) == ["cw_if_run_n", "cw_if_run_p", "cw_if_run_pn"]


def bench_lines_against_bias(library, count):
    bench = [line for line in netlist.logical_lines(open(os.path.join(ROOT, "benches", "lib", library)).read())
             if line.startswith("x")]
    cell = {tokens[0]: " ".join("0" if token == "vss" else token for token in tokens)
            for tokens in netlist.subcircuits(cell_text("bias"))["bias"]["instances"]}
    assert len(bench) == count
    for line in bench:
        name = line.split()[0]
        assert cell.get(name) == line, f"{name} of benches/lib/{library} differs from cells/bias.spice"


def test_base_bias_of_the_drawn_benches_equals_the_bias_block():
    bench_lines_against_bias("base_bias.spice", 9)


def test_tail_reference_of_the_drawn_buffer_equals_the_bias_block():
    bench_lines_against_bias("tail_reference.spice", 2)
