"""Datasheet figures: model curves with transistor points, and the isolation samples.

This script generates doc/figures/gain_over_if.png, gain_over_lo_power.png,
output_over_input.png, gain_over_band.png and isolation_samples.png. Run it from
the project's root:

    python3 -m measure.figures --run "CI run of 1234abc" \\
        --values build/signoff/dowqcal/spec/values.csv \\
        --parameters build/signoff/dowqcal/spec/model/tt/parameters.json \\
        --band tt=build/signoff/dowqcal/spec/model/tt/parameters.json \\
        --band slow_hot=build/signoff/dowqcal/spec/model/slow_hot/parameters.json \\
        --transistor 8:8.49 --transistor 12:7.86 --transistor 16:7.01 \\
        --transistor-run "convert_fixed at tt, make model-band" --out doc/figures

Each corner's temperature comes from the corners of signoff/dowqcal.limits.toml.
--only curves, band or isolation makes some of the figures, and then needs only
their inputs.
It needs matplotlib (3.11.2 was used).
"""

import argparse
import csv
import math
import os
import sys
import tempfile
import textwrap
import tomllib

from measure import model

SIZE = (5.0, 3.2)
BAND_SIZE = (8.0, 4.2)
DPI = 110
LIMITS = "signoff/dowqcal.limits.toml"

# band map
# Every tone is a whole number of GHz, so that it fits whole periods into the
# model's 1 ns window.
BAND_IF_GHZ = (8, 10, 12, 14, 16)
BAND_RF_GHZ = (35, 50)
BAND_LO_GHZ = (27, 34)

# transistor points on the band map: row, RF, LO and IF in GHz, and its bench
MIDDLE_ROWS = {
    "conv_gain": "convert, calibrated",
    "conv_gain_uncalibrated": "convert_fixed, tt's code held",
}
EDGE_ROW = "band_edge_gain"
EDGE_SOURCE = "band_edge, the corner's calibrated code held"
MIDDLE_GHZ = (42, 30, 12)
EDGE_GHZ = (50, 34, 16)
FIGURES = ("curves", "band", "isolation")


def fail(message):
    sys.exit(f"measure.figures: {message}")


def corner_temperatures(path=LIMITS):
    """Temperature of each corner of a limits file, in C."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except OSError as error:
        fail(f"cannot read the corners of {path}: {error}")
    except tomllib.TOMLDecodeError as error:
        fail(f"{path} is not valid TOML: {error}")
    corners = limits.get("corner")
    if not isinstance(corners, list) or not corners:
        fail(f"{path} holds no [[corner]] entries")
    temperatures = {}
    for entry in corners:
        name = entry.get("name") if isinstance(entry, dict) else None
        value = entry.get("temp") if isinstance(entry, dict) else None
        if not isinstance(name, str) or isinstance(value, bool) or not isinstance(value, (int, float)):
            fail(f"{path}: a corner without a name and a numeric temp: {entry!r}")
        if name in temperatures:
            fail(f"{path} names the corner {name} twice")
        temperatures[name] = float(value)
    return temperatures


def corner_temperature(corner, path=LIMITS):
    """One corner's temperature from the limits file; an unknown corner fails."""
    temperatures = corner_temperatures(path)
    if corner not in temperatures:
        fail(f"the corner {corner!r} is not among those of {path} ({', '.join(temperatures)})")
    return temperatures[corner]


def band_grid(intermediates=BAND_IF_GHZ, rf_range=BAND_RF_GHZ, lo_range=BAND_LO_GHZ):
    """(rf, lo, if) in whole GHz over the band, one curve per IF, the LO kept in its range."""
    grid = []
    for intermediate in intermediates:
        if intermediate != int(intermediate) or intermediate <= 0:
            fail(f"the band's IF {intermediate} GHz is not a positive whole number")
        for rf in range(rf_range[0], rf_range[1] + 1):
            lo = rf - intermediate
            if lo_range[0] <= lo <= lo_range[1]:
                grid.append((rf, lo, int(intermediate)))
    if not grid:
        fail("no point of the band keeps the LO in its range")
    return grid


def band_points(grid):
    return [model.Point(rf * 1e9, lo * 1e9, model.SMALL_DBM, model.LO_DBM) for rf, lo, _ in grid]


def lowest_gain(grid, gains):
    """The point of the band with the least gain, and that gain; the first such point on a tie."""
    if len(grid) != len(gains) or not grid:
        fail("the band's points and gains differ in number")
    index = min(range(len(gains)), key=lambda k: (gains[k], k))
    return grid[index], gains[index]


def read_rows(path):
    """The rows of a signoff values.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        fail(f"{path} is not a signoff values.csv (no row, where and value columns)")
    return rows


def corner_value(path, row, corner):
    """The one value of a row at a corner in a signoff values.csv."""
    found = [entry["value"] for entry in read_rows(path) if entry["row"] == row and entry["where"] == corner]
    if not found:
        fail(f"{path} holds no {row} at {corner}")
    if len(found) > 1:
        fail(f"{path} holds {len(found)} values of {row} at {corner}, not one")
    try:
        value = float(found[0])
    except ValueError:
        fail(f"{path}: {row} at {corner} is '{found[0]}', not a number")
    if not math.isfinite(value):
        fail(f"{path}: {row} at {corner} is {found[0]}, not a finite number")
    return value


def band_parameters(texts):
    """CORNER=PATH pairs, in the order given."""
    pairs = []
    for text in texts:
        corner, separator, path = text.partition("=")
        if not separator or not corner or not path:
            fail(f"--band takes CORNER=PATH, not '{text}'")
        if corner in (name for name, _ in pairs):
            fail(f"--band names the corner {corner} twice")
        pairs.append((corner, path))
    return pairs


def read_isolation(path):
    """The lo_if_isolation samples of a signoff values.csv, in sample order."""
    rows = read_rows(path)
    samples = []
    for row in rows:
        if row["row"] == "lo_if_isolation" and "sample" in row.get("where", ""):
            try:
                samples.append((int(row["where"].split()[-1]), float(row["value"])))
            except ValueError:
                fail(f"{path}: cannot read the isolation sample '{row['where']}' of value '{row['value']}'")
    if not samples:
        fail(f"{path} holds no lo_if_isolation samples")
    return [value for _, value in sorted(samples)]


def transistor_points(texts):
    points = []
    for text in texts:
        try:
            frequency, gain = (float(part) for part in text.split(":"))
        except ValueError:
            fail(f"--transistor takes IF_GHZ:GAIN_DB, not '{text}'")
        points.append((frequency, gain))
    return sorted(points)


def figure(plt, title, source):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    fig.text(0.01, 0.01, source, fontsize=7, color="0.35")
    axes.grid(True, color="0.88")
    return fig, axes


def save(fig, folder, name, bottom=0.04):
    path = os.path.join(folder, name)
    fig.tight_layout(rect=(0, bottom, 1, 1))
    fig.savefig(path)
    print(f"figures: wrote {path}")


def draw_curves(plt, options, curves, points, temperature):
    """Gain over IF, gain over LO power and output over input at tt."""
    model_source = f"Verilog-A model, parameters from the extracted core's block runs at tt; {options.run}"

    # gain over the IF band
    fig, axes = figure(plt, f"Conversion gain over IF, LO 30 GHz at -6 dBm, tt, {temperature:g} °C", model_source)
    band = curves["gain_over_if"]
    axes.plot([f / 1e9 for f, _ in band], [g for _, g in band], "-o", markersize=3, label="model")
    if points:
        axes.plot([f for f, _ in points], [g for _, g in points], "s", color="C3",
                  label=f"transistors, extracted core ({options.transistor_run})")
    axes.axhline(5, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlabel("IF (GHz)")
    axes.set_ylabel("gain (dB)")
    axes.legend(fontsize=7)
    save(fig, options.out, "gain_over_if.png")

    # gain over LO power
    fig, axes = figure(plt, "Conversion gain over LO power, 42 GHz RF, 12 GHz IF, tt", model_source)
    lo = curves["gain_over_lo_power"]
    axes.plot([p for p, _ in lo], [g for _, g in lo], "-o", markersize=3)
    axes.axvline(-6, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlabel("LO power (dBm)")
    axes.set_ylabel("gain (dB)")
    save(fig, options.out, "gain_over_lo_power.png")

    # output over input power
    transfer = curves["output_over_input"]
    inputs = [p for p, _ in transfer]
    outputs = [q for _, q in transfer]
    gains = [q - p for p, q in transfer]
    small = gains[0]
    p1db = model.compression_point(inputs, gains)
    fig, axes = figure(plt, "IF output over RF input, 50 GHz RF, 34 GHz LO, tt", model_source)
    axes.plot(inputs, outputs, "-", label="model")
    axes.plot(inputs, [p + small for p in inputs], ":", color="0.5", label="small-signal gain")
    axes.axvline(p1db, color="C3", linestyle="--", linewidth=0.8, label=f"1 dB compression, {p1db:.1f} dBm")
    axes.set_xlabel("RF input (dBm)")
    axes.set_ylabel("IF output (dBm)")
    axes.legend(fontsize=7)
    save(fig, options.out, "output_over_input.png")


def draw_band(plt, options, grid, band_gains, measured, temperatures):
    """Gain over the band, one panel for each corner, with the transistor points."""
    band_run = options.band_run or options.run
    corners = list(band_gains)
    fig, panels = plt.subplots(1, len(corners), figsize=BAND_SIZE, dpi=DPI, sharey=True, squeeze=False)
    fig.suptitle("Conversion gain over the band, model with transistor points, LO at -6 dBm", fontsize=10)
    caption = (f"Verilog-A model, parameters from the extracted core's block runs at each corner; {options.run}. "
               f"Transistors, extracted core; {band_run}.")
    fig.text(0.01, 0.01, textwrap.fill(caption, 150), fontsize=7, color="0.35")
    for axes, corner in zip(panels[0], corners):
        gains = band_gains[corner]
        for intermediate in BAND_IF_GHZ:
            chosen = [k for k, (_, _, f) in enumerate(grid) if f == intermediate]
            axes.plot([grid[k][0] for k in chosen], [gains[k] for k in chosen], "-o", markersize=2.5,
                      label=f"model, IF {intermediate} GHz")
        middle, edge = measured[corner]
        axes.plot([MIDDLE_GHZ[0]], [middle], "s", color="black", markersize=6,
                  label=f"transistors, {'/'.join(map(str, MIDDLE_GHZ))} GHz ({MIDDLE_ROWS[options.middle_row]})")
        axes.plot([EDGE_GHZ[0]], [edge], "D", color="C3", markersize=6,
                  label=f"transistors, {'/'.join(map(str, EDGE_GHZ))} GHz ({EDGE_SOURCE})")
        axes.axhline(5, color="0.4", linestyle="--", linewidth=0.8)
        (rf, lo, intermediate), lowest = lowest_gain(grid, gains)
        print(f"figures: {corner}: the model's lowest gain is {lowest:.2f} dB at {rf}/{lo}/{intermediate} GHz, "
              f"transistors {middle:.2f} dB at 42/30/12 and {edge:.2f} dB at 50/34/16 GHz")
        axes.set_title(f"{corner}, {temperatures[corner]:g} °C", fontsize=9)
        axes.text(0.98, 0.97, f"model's lowest: {lowest:.2f} dB at {rf}/{lo}/{intermediate} GHz",
                  transform=axes.transAxes, ha="right", va="top", fontsize=7)
        axes.set_xlabel("RF (GHz), LO = RF − IF")
        axes.grid(True, color="0.88")
    panels[0][0].set_ylabel("gain (dB)")
    handles, labels = panels[0][0].get_legend_handles_labels()
    fig.legend(handles, labels, loc="lower center", bbox_to_anchor=(0.5, 0.07), ncol=3, fontsize=7, frameon=False)
    save(fig, options.out, "gain_over_band.png", bottom=0.23)


def draw_isolation(plt, options, isolation):
    fig, axes = figure(plt, "LO-to-IF isolation, 20 fixed-seed mismatch samples, tt",
                       f"transistors, extracted mixer_core and replica; {options.run}")
    axes.bar(range(1, len(isolation) + 1), isolation, color="C0")
    axes.axhline(30, color="C3", linestyle="--", linewidth=0.8, label="limit, 30 dB")
    axes.set_xlabel("sample")
    axes.set_ylabel("isolation (dB)")
    axes.set_xticks(range(1, len(isolation) + 1, 2))
    axes.legend(fontsize=7)
    save(fig, options.out, "isolation_samples.png")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.figures", description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="name of the run that made the inputs, printed on each figure")
    parser.add_argument("--values", required=True, help="spec/values.csv of that signoff run")
    parser.add_argument("--parameters", help="parameters.json of that run's model bench at tt, for the curves")
    parser.add_argument("--band", action="append", default=[], metavar="CORNER=PATH",
                        help="a corner of the band map and the parameters.json of its model bench (repeat)")
    parser.add_argument("--middle-row", choices=sorted(MIDDLE_ROWS), default="conv_gain",
                        help="the row of the transistor points at 42/30/12 GHz (default: conv_gain)")
    parser.add_argument("--middle-values", help="values.csv that holds that row (default: --values)")
    parser.add_argument("--edge-values",
                        help=f"values.csv that holds {EDGE_ROW}, the points at 50/34/16 GHz (default: --values)")
    parser.add_argument("--band-run", help="the run that made the band map's transistor points (default: --run)")
    parser.add_argument("--limits", default=LIMITS, help="the limits file whose corners give the temperatures")
    parser.add_argument("--transistor", action="append", default=[],
                        help="a transistor gain point IF_GHZ:GAIN_DB at tt (repeat)")
    parser.add_argument("--transistor-run", default="", help="the run that made the transistor points")
    parser.add_argument("--only", action="append", choices=FIGURES,
                        help="make only these figures (repeat; default: all of them)")
    parser.add_argument("--out", default="doc/figures")
    options = parser.parse_args(arguments)
    chosen = options.only or list(FIGURES)

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        fail("matplotlib is missing; install it with python3 -m pip install matplotlib==3.11.2")

    # inputs
    paths = [options.values]
    if "curves" in chosen:
        if not options.parameters:
            fail("the curves need --parameters, the model bench's parameters.json at tt")
        paths.append(options.parameters)
    corners = band_parameters(options.band)
    middle_values = options.middle_values or options.values
    edge_values = options.edge_values or options.values
    if "band" in chosen:
        if not corners:
            fail("--band names no corner, and the band map needs at least one")
        paths += [middle_values, edge_values, *(path for _, path in corners)]
    for path in paths:
        if not os.path.isfile(path):
            fail(f"{path} is missing")
    if not os.path.isdir(options.out):
        fail(f"the output folder {options.out} is missing")
    points = transistor_points(options.transistor)
    isolation = read_isolation(options.values) if "isolation" in chosen else None
    temperatures = corner_temperatures(options.limits)
    grid = band_grid()
    measured = {}
    if "band" in chosen:
        for corner, _ in corners:
            corner_temperature(corner, options.limits)
            measured[corner] = (corner_value(middle_values, options.middle_row, corner),
                                corner_value(edge_values, EDGE_ROW, corner))

    # model runs
    try:
        typical = model.read_parameters(options.parameters) if "curves" in chosen else None
        band_sets = [(corner, path, model.read_parameters(path)) for corner, path in corners] if "band" in chosen else []
        with tempfile.TemporaryDirectory(prefix="figures") as folder:
            osdi = model.compile_model(folder)
            if "curves" in chosen:
                tt = corner_temperature("tt", options.limits)
                print(f"figures: model curves at tt, {tt:g} C, from {options.parameters}")
                curves = model.curves(typical, osdi=osdi, temperature=tt, folder=folder)
                draw_curves(plt, options, curves, points, tt)
            if "band" in chosen:
                band_gains = {}
                for corner, path, parameters in band_sets:
                    print(f"figures: model over the band at {corner}, {temperatures[corner]:g} C, "
                          f"{len(grid)} points, from {path}")
                    results = model.run_points(parameters, band_points(grid), osdi=osdi,
                                               temperature=temperatures[corner], folder=folder, name=f"band_{corner}")
                    band_gains[corner] = [result.gain_db for result in results]
                draw_band(plt, options, grid, band_gains, measured, temperatures)
    except model.FAILURES as error:
        fail(str(error))

    if "isolation" in chosen:
        draw_isolation(plt, options, isolation)
    return 0


if __name__ == "__main__":
    sys.exit(main())
