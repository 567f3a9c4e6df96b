import os
import struct

import numpy as np
import pytest

from measure import calibrate, mixer, netlist, post, rawfile, spectrum

WINDOW = 1e-9


def sine_run(tones, stop=3e-9, step=0.25e-12):
    """A run whose named vectors are sums of (amplitude, frequency, phase) tones."""
    time = np.arange(0, stop + step / 2, step)
    data = {"time": time}
    for name, parts in tones.items():
        data[name] = sum(amplitude * np.cos(2 * np.pi * frequency * time + phase)
                         for amplitude, frequency, phase in parts)
    return data


def test_tone_amplitude_and_phase():
    data = sine_run({"y": [(0.3, 12e9, 0.4), (0.05, 30e9, 0.0)]})
    value = spectrum.tone(data["time"], data["y"], 12e9, 2e-9, WINDOW)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.4 + 2 * np.pi * 12e9 * 2e-9 - 2 * np.pi * 24, abs=1e-2)
    assert abs(spectrum.tone(data["time"], data["y"], 30e9, 2e-9, WINDOW)) == pytest.approx(0.05, rel=1e-3)


def test_tone_rejects_partial_periods_and_outside_windows():
    data = sine_run({"y": [(1.0, 12e9, 0.0)]})
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone(data["time"], data["y"], 12.5e9, 2e-9, WINDOW)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone(data["time"], data["y"], 12e9, 2.5e-9, WINDOW)


def test_tone_rejects_values_that_are_not_finite():
    data = sine_run({"y": [(1.0, 12e9, 0.0)]})
    data["y"][10] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone(data["time"], data["y"], 12e9, 2e-9, WINDOW)


def test_powers_of_known_amplitudes():
    # 2 V peak of EMF behind 100 ohm gives 5 mW to a matched load
    assert mixer.available_power(2.0, 100.0) == pytest.approx(5e-3)
    # 1 V peak across 100 ohm is 5 mW
    assert mixer.delivered_power(1.0, 100.0) == pytest.approx(5e-3)


def test_conversion_gain_of_a_known_signal():
    # EMF 10 mV peak differential, 20 mV peak across the load: 10 log(4 * 4) = 12.04 dB
    data = sine_run({
        "source_p": [(5e-3, 42e9, 0.0)], "source_n": [(-5e-3, 42e9, 0.0)],
        "load_p": [(10e-3, 12e9, 0.3)], "load_n": [(-10e-3, 12e9, 0.3)],
    })
    gain = mixer.conversion_gain_db(data, ["source_p", "source_n"], ["load_p", "load_n"],
                                    42e9, 12e9, 100.0, 100.0)
    assert gain == pytest.approx(12.041, abs=0.01)


def test_conversion_gain_below_unity_is_negative():
    data = sine_run({
        "source_p": [(5e-3, 42e9, 0.0)], "source_n": [(-5e-3, 42e9, 0.0)],
        "load_p": [(1e-3, 12e9, 0.0)], "load_n": [(-1e-3, 12e9, 0.0)],
    })
    gain = mixer.conversion_gain_db(data, ["source_p", "source_n"], ["load_p", "load_n"],
                                    42e9, 12e9, 100.0, 100.0)
    assert gain == pytest.approx(10 * np.log10(4 * 0.04), abs=0.01)


def test_conversion_gain_ignores_other_tones():
    data = sine_run({
        "source_p": [(5e-3, 42e9, 0.0)], "source_n": [(-5e-3, 42e9, 0.0)],
        "load_p": [(10e-3, 12e9, 0.0), (0.2, 30e9, 0.0)], "load_n": [(-10e-3, 12e9, 0.0)],
    })
    gain = mixer.conversion_gain_db(data, ["source_p", "source_n"], ["load_p", "load_n"],
                                    42e9, 12e9, 100.0, 100.0)
    assert gain == pytest.approx(12.041, abs=0.01)


def test_stage_gains_of_known_amplitudes():
    # EMF 10 mV, base 6 mV at RF, core 30 mV and load 15 mV at IF
    data = sine_run({
        "source_p": [(5e-3, 42e9, 0.0)], "source_n": [(-5e-3, 42e9, 0.0)],
        "base_p": [(3e-3, 42e9, 0.2)], "base_n": [(-3e-3, 42e9, 0.2)],
        "core_p": [(15e-3, 12e9, 0.0), (0.1, 30e9, 0.0)], "core_n": [(-15e-3, 12e9, 0.0)],
        "load_p": [(7.5e-3, 12e9, 0.5)], "load_n": [(-7.5e-3, 12e9, 0.5)],
    })
    stages = mixer.stage_gains_db(data, ["source_p", "source_n"], ["base_p", "base_n"],
                                  ["core_p", "core_n"], ["load_p", "load_n"], 42e9, 12e9)
    assert stages["input_db"] == pytest.approx(20 * np.log10(0.6), abs=0.01)
    assert stages["core_db"] == pytest.approx(20 * np.log10(5), abs=0.01)
    assert stages["buffer_db"] == pytest.approx(20 * np.log10(0.5), abs=0.01)


def test_stage_gains_need_every_node_and_a_signal():
    data = sine_run({"source_p": [(5e-3, 42e9, 0.0)], "source_n": [(-5e-3, 42e9, 0.0)],
                     "base_p": [(0.0, 42e9, 0.0)], "base_n": [(0.0, 42e9, 0.0)],
                     "core_p": [(1e-3, 12e9, 0.0)], "core_n": [(-1e-3, 12e9, 0.0)]})
    with pytest.raises(mixer.MeasureError):
        mixer.stage_gains_db(data, ["source_p", "source_n"], ["base_p", "base_n"],
                             ["core_p", "core_n"], ["load_p", "load_n"], 42e9, 12e9)
    data["base_p"] = data["core_p"].copy()
    with pytest.raises(mixer.MeasureError):
        mixer.stage_gains_db(data, ["source_p", "source_n"], ["base_p", "base_n"],
                             ["core_p", "core_n"], ["load_p", "load_n"], 42e9, 12e9)


def test_isolation_of_a_known_leak():
    # LO EMF 0.45 V peak differential, 4.5 mV peak across the load at 30 GHz
    data = sine_run({
        "lo_p": [(0.225, 30e9, 0.0)], "lo_n": [(-0.225, 30e9, 0.0)],
        "load_p": [(2.25e-3, 30e9, 1.0)], "load_n": [(-2.25e-3, 30e9, 1.0)],
    })
    isolation = mixer.isolation_db(data, ["lo_p", "lo_n"], ["load_p", "load_n"], 30e9, 100.0, 100.0)
    assert isolation == pytest.approx(10 * np.log10((0.45 ** 2 / 800) / (4.5e-3 ** 2 / 200)), abs=0.01)
    assert isolation == pytest.approx(33.98, abs=0.01)


def test_supply_power_counts_sourced_current_as_positive():
    time = np.linspace(0, 3e-9, 3001)
    data = {"time": time, "vdd": np.full_like(time, 3.3), "vdd_lv": np.full_like(time, 1.2),
            "i(vsupply)": np.full_like(time, -20e-3), "i(vlow)": np.full_like(time, -1e-3)}
    power = mixer.supply_power(data, [("vsupply", "vdd"), ("vlow", "vdd_lv")])
    assert power == pytest.approx(3.3 * 20e-3 + 1.2 * 1e-3)


def test_supply_power_needs_its_current():
    time = np.linspace(0, 3e-9, 3001)
    data = {"time": time, "vdd": np.full_like(time, 3.3)}
    with pytest.raises(mixer.MeasureError):
        mixer.supply_power(data, [("vsupply", "vdd")])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_vce_picks_the_highest_in_either_order(order):
    time = np.linspace(0, 1e-9, 11)
    data = {"time": time, "c1": np.full_like(time, 2.0), "e1": np.full_like(time, 0.9),
            "c2": np.full_like(time, 3.0), "e2": np.full_like(time, 1.7)}
    data["c2"][5] = 3.3
    hbts = [("q1", "c1", "e1"), ("q2", "c2", "e2")][::order]
    peak, device = mixer.worst_vce(data, hbts)
    assert device == "q2"
    assert peak == pytest.approx(1.6)


def test_worst_vce_reads_ground_and_fails_on_missing_nodes():
    time = np.linspace(0, 1e-9, 11)
    data = {"time": time, "c": np.full_like(time, 1.2)}
    assert mixer.worst_vce(data, [("q", "c", "0")])[0] == pytest.approx(1.2)
    with pytest.raises(mixer.MeasureError):
        mixer.worst_vce(data, [("q", "c", "missing")])


LIBRARY = """
* pair
.subckt pair c1 c2 b e vss
xqa c1 b ea vss npn13G2 Nx=1
xqb c2 b
+ eb vss npn13G2 Nx=1
xr ea e vss rsil w=1e-6 l=5.9e-6
.ends pair
.subckt top vdd out vss
xp out vdd bias 0 vss pair
.ends top
"""


def test_devices_are_named_as_ngspice_names_them():
    library = netlist.subcircuits(LIBRARY)
    found = netlist.devices(library, ["xdut", "vdd", "out", "0", "top"], "npn13g2")
    assert found == [("xdut.xp.xqa", ["out", "xdut.bias", "xdut.xp.ea", "0"]),
                     ("xdut.xp.xqb", ["vdd", "xdut.bias", "xdut.xp.eb", "0"])]


def test_devices_need_matching_port_counts():
    library = netlist.subcircuits(LIBRARY)
    with pytest.raises(netlist.NetlistError):
        netlist.devices(library, ["xdut", "vdd", "out", "top"], "npn13g2")


def test_unclosed_subcircuits_fail():
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuits(".subckt open a b\nr1 a b 1k\n")


def test_macro_holds_every_hbt():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    texts = [open(os.path.join(root, "cells", name)).read() for name in sorted(os.listdir(os.path.join(root, "cells")))]
    texts.append("xdut vdd vdd_lv 0 rf_p rf_n lo_p lo_n out_p out_n vref clk c4 c3 c2 c1 c0 en comp dowqcal\n")
    hbts = mixer.hbt_list(texts, "xdut")
    names = [path for path, _, _ in hbts]
    assert len(names) == len(set(names))
    assert sum(name.startswith("xdut.xcore.xq1") for name in names) == 4
    assert sum(name.startswith("xdut.xcore.xq2") for name in names) == 4
    assert sum(name.startswith(("xdut.xcore.xq3", "xdut.xcore.xq4", "xdut.xcore.xq5", "xdut.xcore.xq6"))
               for name in names) == 8
    assert ("xdut.xbuffer.xqf_p", "vdd", "xdut.xbuffer.fe_p") in hbts


def write_raw(path, names, rows, binary=True, points=None):
    points = len(rows) if points is None else points
    header = [f"Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            for row in rows:
                handle.write(struct.pack(f"<{len(row)}d", *row))
        else:
            handle.write(("\n".join(header) + "\nValues:\n").encode())
            for index, row in enumerate(rows):
                handle.write(f" {index}\t{row[0]!r}\n".encode())
                for value in row[1:]:
                    handle.write(f"\t{value!r}\n".encode())


@pytest.mark.parametrize("binary", [True, False])
def test_raw_file_round_trip(tmp_path, binary):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(out)", "i(vsupply)"], [(0.0, 1.5, -2e-3), (1e-9, 1.25, -3e-3)], binary)
    data = rawfile.read_raw(str(path))
    assert list(data) == ["time", "out", "i(vsupply)"]
    assert data["out"].tolist() == [1.5, 1.25]
    assert data["i(vsupply)"].tolist() == [-2e-3, -3e-3]


def test_raw_file_cut_short_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(out)"], [(0.0, 1.0), (1e-9, 2.0)], True, points=3)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_raw(str(path))


def test_raw_file_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("Title: test\nNo. Variables: two\n")
    with pytest.raises((rawfile.RawFileError, ValueError)):
        rawfile.read_raw(str(path))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_raw(str(tmp_path / "absent.raw"))


def test_post_fails_without_its_raw_file(tmp_path, capsys):
    assert post.main(["convert", "--folder", str(tmp_path), "--no-vce"]) == 1
    assert "cannot read raw file" in capsys.readouterr().err


def test_post_prints_gain_from_a_raw_file(tmp_path, capsys):
    data = sine_run({
        "rf_source_p": [(5e-3, 42e9, 0.0)], "rf_source_n": [(-5e-3, 42e9, 0.0)],
        "load_p": [(10e-3, 12e9, 0.0)], "load_n": [(-10e-3, 12e9, 0.0)],
    }, step=1e-12)
    names = ["time", "v(rf_source_p)", "v(rf_source_n)", "v(load_p)", "v(load_n)"]
    rows = list(zip(data["time"], data["rf_source_p"], data["rf_source_n"], data["load_p"], data["load_n"]))
    write_raw(tmp_path / "bench.raw", names, rows)
    assert post.main(["convert", "--folder", str(tmp_path), "--no-vce"]) == 0
    assert "gain_db = 12.04" in capsys.readouterr().out


STRESS_NETLIST = """\
.subckt pair c e vss
xq c b e vss npn13G2 Nx=1
.ends pair
xdut vdd mid 0 pair
xlow mid 0 0 pair
"""
STRESS_NAMES = ["time", "v(vdd)", "v(mid)", "v(vdd_lv)", "v(en)",
                "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]


def stress_run(tmp_path, vdd, mid, en=0.0, code0=0.0):
    """A start-up run of one HBT from vdd to mid, ending with en and code0 as given."""
    count = len(vdd)
    rows = [(index * 1e-9, vdd[index], mid[index], 1.2, en if index == count - 1 else 0.0,
             0.0, 0.0, 0.0, 0.0, code0 if index == count - 1 else 0.0) for index in range(count)]
    write_raw(tmp_path / "bench.raw", STRESS_NAMES, rows)
    (tmp_path / "run.sp").write_text(STRESS_NETLIST)
    return ["stress", "--folder", str(tmp_path), "--netlist", "run.sp"]


def test_stress_prints_the_peak_across_the_macro_alone(tmp_path, capsys):
    # The peak of 1.6 V is in the middle of the run, and the HBT outside the
    # macro sees 2.3 V, which must not count.
    arguments = stress_run(tmp_path, vdd=[0.0, 3.0, 3.3, 3.3], mid=[0.0, 1.4, 2.3, 2.0])
    assert post.main(arguments) == 0
    output = capsys.readouterr().out
    assert "vce_max_v = 1.6000" in output
    assert "xdut.xq" in output


@pytest.mark.parametrize("ending", [{"en": 1.2}, {"code0": 1.2}])
def test_stress_fails_unless_the_run_ends_in_reset(tmp_path, capsys, ending):
    arguments = stress_run(tmp_path, vdd=[0.0, 3.3], mid=[0.0, 2.0], **ending)
    assert post.main(arguments) == 1
    assert "not in reset" in capsys.readouterr().err


def test_stress_fails_without_its_netlist_or_with_no_vce(tmp_path, capsys):
    arguments = stress_run(tmp_path, vdd=[0.0, 3.3], mid=[0.0, 2.0])
    assert post.main(arguments[:3]) == 1
    assert "needs --netlist" in capsys.readouterr().err
    assert post.main(arguments + ["--no-vce"]) == 1
    assert "leaves it nothing" in capsys.readouterr().err


@pytest.mark.parametrize("order", [1, -1])
def test_best_code_in_either_order(order):
    drops = [0.203 + 0.016 * code for code in range(32)][::order]
    best = calibrate.best_code(drops)
    assert drops[best] == pytest.approx(0.395)
    assert best == (12 if order == 1 else 19)


def test_best_code_tie_goes_to_the_lower_code():
    drops = [2.0] * 32
    drops[12] = 0.25
    drops[13] = 0.75
    assert calibrate.best_code(drops, target=0.5) == 12


def test_best_code_needs_every_code():
    with pytest.raises(ValueError):
        calibrate.best_code([0.4] * 31)


def test_sweep_lines_must_cover_every_code():
    lines = "\n".join(f"sweep {code} {0.2 + 0.016 * code}" for code in range(32))
    assert calibrate.sweep_drops(lines)[12] == pytest.approx(0.392)
    with pytest.raises(Exception):
        calibrate.sweep_drops("\n".join(lines.splitlines()[:-1]))
