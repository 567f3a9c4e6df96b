"""Datasheet figures: model curves with transistor points, and the isolation samples.

This script generates doc/figures/gain_over_if.png, gain_over_lo_power.png,
output_over_input.png and isolation_samples.png. Run it from the project's root:

    python3 -m measure.figures --run "CI run of 1234abc" \\
        --values build/signoff/dowqcal/spec/values.csv \\
        --parameters build/signoff/dowqcal/spec/model/tt/parameters.json \\
        --transistor 8:8.49 --transistor 12:7.86 --transistor 16:7.01 \\
        --transistor-run "convert_fixed at tt, make model-band" --out doc/figures

It needs matplotlib (3.11.2 was used).
"""

import argparse
import csv
import os
import sys
import tempfile

from measure import model

SIZE = (5.0, 3.2)
DPI = 110


def fail(message):
    sys.exit(f"measure.figures: {message}")


def read_isolation(path):
    """The lo_if_isolation samples of a signoff values.csv, in sample order."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    if not rows or "row" not in rows[0] or "value" not in rows[0]:
        fail(f"{path} is not a signoff values.csv (no row and value columns)")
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


def save(fig, folder, name):
    path = os.path.join(folder, name)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path)
    print(f"figures: wrote {path}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.figures", description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="name of the run that made the inputs, printed on each figure")
    parser.add_argument("--values", required=True, help="spec/values.csv of that signoff run")
    parser.add_argument("--parameters", required=True, help="parameters.json of that run's model bench at tt")
    parser.add_argument("--transistor", action="append", default=[],
                        help="a transistor gain point IF_GHZ:GAIN_DB at tt (repeat)")
    parser.add_argument("--transistor-run", default="", help="the run that made the transistor points")
    parser.add_argument("--out", default="doc/figures")
    options = parser.parse_args(arguments)

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        fail("matplotlib is missing; install it with python3 -m pip install matplotlib==3.11.2")
    for path in (options.values, options.parameters):
        if not os.path.isfile(path):
            fail(f"{path} is missing")
    if not os.path.isdir(options.out):
        fail(f"the output folder {options.out} is missing")
    points = transistor_points(options.transistor)
    isolation = read_isolation(options.values)

    # model curves at tt
    print(f"figures: model curves at tt from {options.parameters}")
    try:
        parameters = model.read_parameters(options.parameters)
        with tempfile.TemporaryDirectory(prefix="figures") as folder:
            osdi = model.compile_model(folder)
            curves = model.curves(parameters, osdi=osdi, temperature=27.0, folder=folder)
    except model.FAILURES as error:
        fail(str(error))
    model_source = f"Verilog-A model, parameters from the extracted core's block runs at tt; {options.run}"

    # gain over the IF band
    fig, axes = figure(plt, "Conversion gain over IF, LO 30 GHz at -6 dBm, tt", model_source)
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

    # isolation samples
    fig, axes = figure(plt, "LO-to-IF isolation, 20 fixed-seed mismatch samples, tt",
                       f"transistors, extracted mixer_core and replica; {options.run}")
    axes.bar(range(1, len(isolation) + 1), isolation, color="C0")
    axes.axhline(30, color="C3", linestyle="--", linewidth=0.8, label="limit, 30 dB")
    axes.set_xlabel("sample")
    axes.set_ylabel("isolation (dB)")
    axes.set_xticks(range(1, len(isolation) + 1, 2))
    axes.legend(fontsize=7)
    save(fig, options.out, "isolation_samples.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
