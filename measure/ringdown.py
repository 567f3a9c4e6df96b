"""Common-mode ring-down of the inputs."""

import argparse
import glob
import math
import os
import re
import sys

import numpy as np

from measure import post, rawfile, spectrum
from measure.mixer import MeasureError, code_at, waveform

INPUTS = {"rf": ("rf_p", "rf_n"), "lo": ("lo_p", "lo_n")}
STEP = 0.25e-12
EARLY = (0.05e-9, 2.05e-9)
LATE = 2e-9
BEFORE = (0.5e-9, 10e-12)
FRACTION = 0.1
CASE_LINE = re.compile(
    r"(?m)^common mode kick: inductance (\S+) H, converting (\S+), kick at (\S+) s, "
    r"charge (\S+) C, stop at (\S+) s, rf (\S+) Hz, lo (\S+) Hz\s*$")


def case_of(text):
    """Inductance, mode, kick time, charge, stop time and tones from the deck's one case line."""
    found = CASE_LINE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"the run log holds {len(found)} common mode kick lines, not one")
    try:
        inductance, converting, kick_at, charge, stop, rf, lo = (float(word) for word in found[0])
    except ValueError as error:
        raise MeasureError(f"the common mode kick line does not parse: {error}") from error
    if converting not in (0.0, 1.0):
        raise MeasureError(f"converting is {converting:g}, not 0 or 1")
    return {"inductance": inductance, "converting": converting == 1.0, "kick_at": kick_at,
            "charge": charge, "stop": stop, "period": common_period(rf, lo)}


def common_period(rf, lo):
    """The period of every mixing product of the two tones, one over their greatest common divisor."""
    divisor = math.gcd(int(round(rf)), int(round(lo)))
    if divisor < 1e9:
        raise MeasureError(f"tones at {rf:.6g} and {lo:.6g} Hz share no period of 1 ns or less")
    return 1 / divisor


def windows(kick_at, stop, early=EARLY, late=LATE, before=BEFORE):
    """Before, early and late windows as (start, end), checked to lie in the run apart from each other.

    The window before the kick ends 10 ps short of it, where a cubic spline
    through a response that starts with a kink still rings a little.
    """
    spans = {"before": (kick_at - before[0], kick_at - before[1]),
             "early": (kick_at + early[0], kick_at + early[1]),
             "late": (stop - late, stop)}
    if spans["before"][0] < 0:
        raise MeasureError(f"the kick at {kick_at:.4g} s leaves no {before[0]:.4g} s before it")
    if spans["early"][1] > spans["late"][0] + 1e-12:
        raise MeasureError(f"the early window ends at {spans['early'][1]:.4g} s, after the late one "
                           f"starts at {spans['late'][0]:.4g} s; the run is too short")
    return spans


def common_mode(data, positive, negative):
    return (waveform(data, positive) + waveform(data, negative)) / 2


def on_grid(data, values, stop, step=STEP):
    """A waveform on a uniform grid from 0 to stop, the run's own end checked against stop."""
    time = waveform(data, "time")
    if abs(time[-1] - stop) > 1e-12 or abs(time[0]) > 1e-15:
        raise MeasureError(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, not 0 to {stop:.4g} s")
    points = int(round(stop / step))
    return np.arange(points) * step, spectrum.uniform(time, values, 0.0, stop, points)


def kick_response(kicked, reference, positive, negative, kick_at, stop, step=STEP):
    """The common mode's response to the kick on a uniform grid.

    Without a reference run the common mode rests at its operating point until
    the kick, so the response is the common mode less its value at the kick.
    With one, it is the difference of the two runs.
    """
    grid, moved = on_grid(kicked, common_mode(kicked, positive, negative), stop, step)
    if reference is None:
        rest = np.interp(kick_at, grid, moved)
        return grid, moved - rest, None
    _, still = on_grid(reference, common_mode(reference, positive, negative), stop, step)
    return grid, moved - still, still


def aperiodic_part(data, positive, negative, span, period, step=STEP):
    """Peak to peak over a window of the common mode less itself one period earlier.

    The tones' products repeat after their common period, so only what is not
    theirs, such as an oscillation that both runs share, is left.
    """
    time = waveform(data, "time")
    values = common_mode(data, positive, negative)
    points = int(round((span[1] - span[0]) / step))
    now = spectrum.uniform(time, values, span[0], span[1] - span[0], points)
    earlier = spectrum.uniform(time, values, span[0] - period, span[1] - span[0], points)
    return float(np.ptp(now - earlier))


def peak_to_peak(grid, values, span):
    inside = (grid >= span[0]) & (grid <= span[1])
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"the window {span[0]:.4g} to {span[1]:.4g} s holds too few points")
    return float(np.ptp(values[inside]))


def swing(grid, values, span):
    """Peak to peak of a window of the kick's response with its straight-line trend taken off.

    The kick leaves its charge on the DC blocks, and it returns through the
    bias feeds with a time constant of several nanoseconds. That slow slope is
    no oscillation, so a line fitted over the window is taken off first.
    """
    inside = (grid >= span[0]) & (grid <= span[1])
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"the window {span[0]:.4g} to {span[1]:.4g} s holds too few points")
    time, samples = grid[inside] - span[0], values[inside]
    return float(np.ptp(samples - np.polyval(np.polyfit(time, samples, 1), time)))


def ring_frequency(grid, values, span, lowest=1e9):
    """Frequency of the strongest line above lowest in a window, from a Hann-windowed FFT."""
    inside = (grid >= span[0]) & (grid < span[1])
    time, samples = grid[inside], values[inside]
    if len(samples) < 16:
        raise MeasureError(f"the window {span[0]:.4g} to {span[1]:.4g} s holds too few points")

    # trend off, Hann window, zero padding
    samples = samples - np.polyval(np.polyfit(time - time[0], samples, 1), time - time[0])
    padded = 16 * len(samples)
    lines = np.abs(np.fft.rfft(samples * np.hanning(len(samples)), padded))
    frequencies = np.fft.rfftfreq(padded, grid[1] - grid[0])
    lines[frequencies < lowest] = 0
    return float(frequencies[int(np.argmax(lines))])


def rings_down(early, late, fraction=FRACTION, aperiodic=0.0):
    """A case rings down when the late peak-to-peak is at most a fraction of the early one.

    With the tones running, the run without the kick must also hold no more
    than that fraction of the early response outside the tones' products.
    """
    return late <= fraction * early and aperiodic <= fraction * early


def check_code(data, code, name):
    """Fail unless en is high and the code nodes hold code at the first and the last point."""
    for index, moment in ((0, "start"), (-1, "end")):
        held = code_at(data, index)
        if held != code:
            raise MeasureError(f"the code nodes of {name} hold {held} at the {moment}, not the table's {code}")
        if waveform(data, "en")[index] <= waveform(data, "vdd_lv")[index] / 2:
            raise MeasureError(f"en is low at the {moment} of {name}")


def measure(folder, log, kicked_name, reference_name, corner, fraction=FRACTION):
    """Print each input's figures; return them as a dict."""
    path = os.path.join(folder, log)
    print(f"ringdown: reading {path}", flush=True)
    with open(path) as handle:
        text = handle.read()

    # corner's code and the case
    matched, code = post.table_row(text)
    if not corner:
        raise MeasureError("no corner is given and SIGNOFF_CORNER is not set, so the held code cannot be checked")
    if matched != corner:
        raise MeasureError(f"the code table matched the row of {matched} at the corner {corner}")
    case = case_of(text)
    spans = windows(case["kick_at"], case["stop"])
    mode = "converting" if case["converting"] else "idle"
    print(f"ringdown: {corner}, code {code}, {case['inductance'] * 1e9:g} nH a pin, {mode}, "
          f"{case['charge'] * 1e15:g} fC a port at {case['kick_at'] * 1e9:g} ns", flush=True)

    # raw files
    runs = {"kicked": os.path.join(folder, kicked_name)}
    if case["converting"]:
        runs["reference"] = os.path.join(folder, reference_name)
    data = {}
    for name, raw in runs.items():
        print(f"ringdown: reading {raw}", flush=True)
        try:
            data[name] = rawfile.read_raw(raw)
        except ValueError as error:
            raise MeasureError(f"raw file {raw} is garbled: {error}") from error
        check_code(data[name], code, raw)

    # each input's kick response
    figures = {}
    for port, (positive, negative) in INPUTS.items():
        grid, response, tones = kick_response(data["kicked"], data.get("reference"), positive, negative,
                                              case["kick_at"], case["stop"])
        figures[f"{port}_before_pp_v"] = swing(grid, response, spans["before"])
        figures[f"{port}_early_pp_v"] = swing(grid, response, spans["early"])
        figures[f"{port}_late_pp_v"] = swing(grid, response, spans["late"])
        figures[f"{port}_early_ghz"] = ring_frequency(grid, response, spans["early"]) / 1e9
        figures[f"{port}_late_ghz"] = ring_frequency(grid, response, spans["late"]) / 1e9
        if figures[f"{port}_early_pp_v"] <= 0:
            raise MeasureError(f"the {port} common mode does not move after the kick")
        figures[f"{port}_late_to_early"] = figures[f"{port}_late_pp_v"] / figures[f"{port}_early_pp_v"]
        aperiodic = 0.0
        if tones is not None:
            figures[f"{port}_tones_early_pp_v"] = peak_to_peak(grid, tones, spans["early"])
            figures[f"{port}_tones_late_pp_v"] = peak_to_peak(grid, tones, spans["late"])
            aperiodic = aperiodic_part(data["reference"], positive, negative, spans["late"], case["period"])
            figures[f"{port}_tones_aperiodic_pp_v"] = aperiodic
            drive = waveform(data["reference"], positive) - waveform(data["reference"], negative)
            figures[f"{port}_differential_late_pp_v"] = peak_to_peak(*on_grid(data["reference"], drive, case["stop"]),
                                                                     spans["late"])
        figures[f"{port}_rings_down"] = int(rings_down(figures[f"{port}_early_pp_v"], figures[f"{port}_late_pp_v"],
                                                       fraction, aperiodic))
        outcome = "rings down" if figures[f"{port}_rings_down"] else "does not ring down"
        print(f"ringdown: {port} {outcome}, late {figures[f'{port}_late_to_early']:.3g} of early", flush=True)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures


# results table
COLUMNS = tuple(f"{port}_{name}" for port in INPUTS
                for name in ("before_pp_v", "early_pp_v", "late_pp_v", "late_ghz", "rings_down"))
METHOD_COLUMNS = tuple(f"{port}_{name}" for port in INPUTS
                       for name in ("tones_late_pp_v", "tones_aperiodic_pp_v", "differential_late_pp_v"))
FIGURE_LINE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")


def case_name(corner, inductance, mode):
    return f"{corner}-{inductance}-{mode}"


def read_case(out, name, mode):
    """Seconds and figures of one case's run folder."""
    status_path = os.path.join(out, f"{name}.status")
    if not os.path.exists(status_path):
        raise MeasureError(f"{status_path} is missing, so the case did not run")
    words = open(status_path).read().split()
    if len(words) != 2 or not all(word.isdigit() for word in words):
        raise MeasureError(f"{status_path} holds '{' '.join(words)}', not a status and seconds")
    status, seconds = int(words[0]), int(words[1])
    if status != 0:
        raise MeasureError(f"signoff sim ended with status {status}; see {out}/{name}.log")
    logs = glob.glob(os.path.join(out, name, "spec", "common_mode_kick", "*", "post.log"))
    if len(logs) != 1:
        raise MeasureError(f"{out}/{name} holds {len(logs)} post logs, not one")
    figures = {key: float(value) for key, value in FIGURE_LINE.findall(open(logs[0]).read())}
    missing = [key for key in COLUMNS + (METHOD_COLUMNS if mode == "converting" else ()) if key not in figures]
    if missing:
        raise MeasureError(f"{logs[0]} has no {', '.join(missing)}")
    return seconds, figures


def voltage(volts):
    """A peak-to-peak voltage for the table in mV, µV or nV, and 0 under 1 nV."""
    if volts < 1e-9:
        return "0"
    if volts >= 0.1:
        return f"{1e3 * volts:.0f} mV"
    for scale, unit in ((1e-3, "mV"), (1e-6, "µV"), (1e-9, "nV")):
        if volts >= scale:
            return f"{volts / scale:.3g} {unit}"


def verdict(figures, port, fraction=FRACTION):
    if figures[f"{port}_rings_down"]:
        return "yes"
    if figures[f"{port}_late_pp_v"] > fraction * figures[f"{port}_early_pp_v"]:
        return f"no, {figures[f'{port}_late_ghz']:.1f} GHz"
    return "no, oscillates without the kick"


def table(out, corners, inductances, modes, report):
    """Write the results table of every case; return the number of cases that gave no figures."""
    lines = ["| Corner | L a pin | Mode | RF early | RF late | RF rings down | LO early | LO late | LO rings down | Run |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    method = ["| Corner | L a pin | Mode | RF before kick | LO before kick | RF tones late | LO tones late "
              "| RF outside the tones | LO outside the tones | LO differential late |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    failures = 0
    for corner in corners:
        for inductance in inductances:
            for mode in modes:
                name = case_name(corner, inductance, mode)
                print(f"ringdown: reading case {name}", flush=True)
                label = f"| {corner} | {inductance.replace('n', ' nH')} | {mode} |"
                try:
                    seconds, figures = read_case(out, name, mode)
                except (OSError, ValueError, MeasureError) as error:
                    failures += 1
                    print(f"ringdown: error: {name}: {error}", file=sys.stderr)
                    lines.append(f"{label} run failed | {error} | | | | | |")
                    continue
                shown = {key: voltage(value) for key, value in figures.items() if key.endswith("_pp_v")}
                cells = [shown["rf_early_pp_v"], shown["rf_late_pp_v"], verdict(figures, "rf"),
                         shown["lo_early_pp_v"], shown["lo_late_pp_v"], verdict(figures, "lo"),
                         f"{seconds / 60:.1f} min"]
                lines.append(f"{label} {' | '.join(cells)} |")
                floors = [shown["rf_before_pp_v"], shown["lo_before_pp_v"]]
                if mode == "converting":
                    floors += [shown[key] for key in ("rf_tones_late_pp_v", "lo_tones_late_pp_v", "rf_tones_aperiodic_pp_v",
                                                      "lo_tones_aperiodic_pp_v", "lo_differential_late_pp_v")]
                else:
                    floors += ["no tones"] * 5
                method.append(f"{label} {' | '.join(floors)} |")
    text = "\n".join([
        "Peak to peak of the kick's response in each input's common mode at the pins, each window's "
        "straight-line trend taken off, early 0.05 to 2.05 ns after the kick and late over the run's last 2 ns",
        "", *lines, "",
        "Peak to peak before the kick (the method's floor), of the run without the kick over the last 2 ns "
        "(the tones' common mode), of that run less itself one common period earlier (outside the tones), "
        "and of its LO differential voltage at the pins over the last 2 ns",
        "", *method]) + "\n"
    with open(report, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(text)
    print(f"ringdown: wrote {report}, {failures} cases without figures", flush=True)
    return failures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.ringdown")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("measure", help="figures of one run of common_mode_kick")
    one.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                     help="run folder holding the log and the raw files (default: $SIGNOFF_DIR)")
    one.add_argument("--log", default="run.log")
    one.add_argument("--kicked", default="kicked.raw")
    one.add_argument("--reference", default="reference.raw")
    one.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "").strip(),
                     help="the corner that the code table must match (default: $SIGNOFF_CORNER)")
    one.add_argument("--fraction", type=float, default=FRACTION,
                     help="a case rings down when late peak-to-peak is at most this fraction of early")
    every = commands.add_parser("table", help="results table of every case of `make cm-ringdown`")
    every.add_argument("--out", default="build/ringdown")
    every.add_argument("--corners", nargs="+", required=True)
    every.add_argument("--inductances", nargs="+", required=True)
    every.add_argument("--modes", nargs="+", required=True)
    every.add_argument("--report", default=None, help="default: OUT/table.md")
    options = parser.parse_args(arguments)

    try:
        if options.command == "measure":
            measure(options.folder, options.log, options.kicked, options.reference, options.corner,
                    options.fraction)
            return 0
        failures = table(options.out, options.corners, options.inductances, options.modes,
                         options.report or os.path.join(options.out, "table.md"))
        return 1 if failures else 0
    except (OSError, rawfile.RawFileError, spectrum.SpectrumError, MeasureError) as error:
        print(f"ringdown: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
