# layout measurement tests

import numpy as np
import pytest

from measure import feedthrough, wiring

CASE = "tests/cases/wiring_core.spice"


def totals(text, nodes):
    return {node: 1e15 * farads for node, farads in wiring.node_capacitance(text, "mixer_core", nodes).items()}


def test_sums_every_capacitor_on_a_node():
    found = totals(open(CASE).read(), ["if_p", "if_n", "lo_p", "lo_n", "rf_p", "rf_n"])
    # within 1 %, so a count twice too large or too small fails
    assert found["if_p"] == pytest.approx(5.75, rel=0.01)
    assert found["if_n"] == pytest.approx(5.0, rel=0.01)
    assert found["lo_p"] == pytest.approx(2.25, rel=0.01)
    assert found["lo_n"] == pytest.approx(1.0, rel=0.01)
    assert found["rf_p"] == pytest.approx(6.5, rel=0.01)
    assert found["rf_n"] == pytest.approx(0.5, rel=0.01)


def test_doubled_capacitors_double_the_figure():
    text = open(CASE).read().replace("4.0e-15", "8.0e-15").replace("1.5f", "3.0f").replace("0.25f", "0.5f")
    assert totals(text, ["if_p"])["if_p"] == pytest.approx(11.5, rel=0.01)


def test_main_prints_the_largest_of_each_group(capsys):
    assert wiring.main(["--netlist", CASE, "--group", "if=if_p,if_n", "--group", "rf_lo=rf_p,rf_n,lo_p,lo_n"]) == 0
    printed = capsys.readouterr().out
    assert "if_ff = 5.75" in printed
    assert "rf_lo_ff = 6.5" in printed


def test_coupling_takes_only_the_capacitors_between_two_nodes(capsys):
    text = open(CASE).read()
    assert 1e15 * wiring.coupling(text, "mixer_core", "if_p", "if_n") == pytest.approx(1.5, rel=0.01)
    assert 1e15 * wiring.coupling(text, "mixer_core", "lo_p", "if_p") == pytest.approx(0.25, rel=0.01)
    assert wiring.coupling(text, "mixer_core", "rf_p", "lo_n") == 0.0
    # a second capacitor on the pair, written the other way round, adds up
    text = text.replace(".ends mixer_core", "C8 if_n if_p 0.5f\n.ends mixer_core")
    assert 1e15 * wiring.coupling(text, "mixer_core", "if_n", "if_p") == pytest.approx(2.0, rel=0.01)
    with pytest.raises(wiring.WiringError, match="no node"):
        wiring.coupling(text, "mixer_core", "if_p", "qe_q")
    assert wiring.main(["--netlist", CASE, "--between", "if_pair=if_p,if_n"]) == 0
    assert "if_pair_ff = 1.5" in capsys.readouterr().out
    assert wiring.main(["--netlist", CASE, "--between", "if_pair=if_p"]) == 1
    assert "two nodes" in capsys.readouterr().err


def test_across_takes_the_largest_pair(capsys):
    assert wiring.main(["--netlist", CASE, "--across", "lo_if=lo_p,lo_n/if_p,if_n"]) == 0
    assert "lo_if_ff = 0.25" in capsys.readouterr().out
    assert wiring.main(["--netlist", CASE, "--across", "rf_if=rf_p,rf_n/if_p,if_n"]) == 0
    assert "rf_if_ff = 0" in capsys.readouterr().out
    assert wiring.main(["--netlist", CASE, "--across", "rf_if=rf_p,rf_n"]) == 1
    assert "NODE,NODE/NODE,NODE" in capsys.readouterr().err
    assert wiring.main(["--netlist", CASE, "--across", "rf_if=rf_p/if_q"]) == 1
    assert "no node" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert wiring.main(["--netlist", str(tmp_path / "none.spice"), "--group", "if=if_p"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_netlists_fail():
    with pytest.raises(wiring.WiringError):
        totals("* x\n.subckt mixer_core if_p vss\nC0 if_p vss 4.0x\n.ends\n", ["if_p"])
    with pytest.raises(wiring.WiringError):
        totals("* x\n.subckt mixer_core if_p vss\nC0 if_p vss\n.ends\n", ["if_p"])
    with pytest.raises(wiring.WiringError, match="no subcircuit"):
        totals("* x\n.subckt replica a b\n.ends\n", ["if_p"])
    with pytest.raises(wiring.WiringError, match="no node"):
        totals(open(CASE).read(), ["if_q"])


def lo_and_if_run(lo_peak, if_peak, stop=2e-9, step=0.1e-12):
    time = np.arange(0, stop + step / 2, step)
    tone = np.sin(2 * np.pi * 30e9 * time)
    return {"time": time, "lo_p": lo_peak / 2 * tone, "lo_n": -lo_peak / 2 * tone,
            "if_p": 1.0 + if_peak / 2 * tone, "if_n": 1.0 - if_peak / 2 * tone}


def test_feedthrough_of_a_known_leak():
    value, lo, leak = feedthrough.feedthrough_db(lo_and_if_run(0.4, 0.4e-3), ("lo_p", "lo_n"), ("if_p", "if_n"),
                                                 30e9, 1e-9, 1e-9)
    assert value == pytest.approx(60.0, abs=0.05)
    assert lo == pytest.approx(0.4, rel=1e-3)


def test_feedthrough_needs_its_vectors():
    data = lo_and_if_run(0.4, 0.4e-3)
    del data["if_n"]
    with pytest.raises(feedthrough.FeedthroughError, match="if_n"):
        feedthrough.feedthrough_db(data, ("lo_p", "lo_n"), ("if_p", "if_n"), 30e9, 1e-9, 1e-9)
