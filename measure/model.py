"""Sweeps of the Verilog-A mixer model."""

import argparse
import collections
import json
import math
import os
import subprocess
import sys

import numpy as np

from measure import deck, mixer, rawfile, spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "model", "mixer.va")

PARAMETERS = ("i_tail", "r_emitter", "r_load", "f_pole", "buffer_gain", "buffer_rout",
              "buffer_current", "rf_gain", "rf_pole", "lo_gain", "lo_pole")
MAY_BE_ZERO = {"r_emitter"}
POLES = ("f_pole", "rf_pole", "lo_pole")

SOURCE_OHMS = 100.0
LOAD_OHMS = 100.0
BLEED_OHMS = 1e6
TEMPERATURE = 27.0

# transient
WINDOW = 1e-9
STEP = 0.1e-12
SETTLE_TIME_CONSTANTS = 20
LEAST_SETTLE = 0.2e-9
TIMEOUT = 600

# figures
RF_HZ = 42e9
LO_HZ = 30e9
LO_DBM = -6.0
SMALL_DBM = -40.0
LOW_LO_DBM = -12.0
COMPRESSION_RF_HZ = 50e9
COMPRESSION_LO_HZ = 34e9
COMPRESSION_DBM = np.arange(-40.0, 10.25, 0.5)
BAND_HZ = np.arange(8e9, 16.5e9, 1e9)

# datasheet curves
LO_POWER_DBM = np.arange(-18.0, 0.5, 1.0)
TRANSFER_DBM = np.arange(-40.0, -4.5, 1.0)

Point = collections.namedtuple("Point", "rf_hz lo_hz rf_dbm lo_dbm")
Result = collections.namedtuple("Result", "point gain_db if_dbm")


class ModelError(Exception):
    pass


FAILURES = (ModelError, OSError, deck.DeckError, rawfile.RawFileError, spectrum.SpectrumError,
            mixer.MeasureError)


def report(text):
    print(f"model: {text}", flush=True)


def check_parameters(parameters):
    """The parameters as floats, each of them present, known, finite and in range."""
    if not isinstance(parameters, dict):
        raise ModelError("the parameters must be a JSON object of name and value")
    missing = [name for name in PARAMETERS if name not in parameters]
    unknown = sorted(name for name in parameters if name not in PARAMETERS)
    if missing:
        raise ModelError(f"missing parameter {', '.join(missing)}")
    if unknown:
        raise ModelError(f"unknown parameter {', '.join(unknown)} (the model takes {', '.join(PARAMETERS)})")

    checked = {}
    for name in PARAMETERS:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"parameter {name} is {value!r}, not a number")
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}, not a finite number")
        if name in MAY_BE_ZERO and value < 0:
            raise ModelError(f"parameter {name} is {value}, and it must not be negative")
        if name not in MAY_BE_ZERO and value <= 0:
            raise ModelError(f"parameter {name} is {value}, and it must be positive")
        checked[name] = float(value)
    return checked


def read_parameters(path):
    """Checked parameters from a JSON file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"cannot read the parameter file {path}: {error}") from error
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"the parameter file {path} is not valid JSON: {error}") from error
    try:
        return check_parameters(parameters)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from error


def compile_model(folder, source=SOURCE):
    """Compile the model with OpenVAF into folder and return the OSDI file's path."""
    if not os.path.isfile(source):
        raise ModelError(f"the model source {source} does not exist")
    os.makedirs(folder, exist_ok=True)
    output = os.path.join(os.path.abspath(folder), "mixer.osdi")
    if os.path.exists(output):
        os.remove(output)
    try:
        result = subprocess.run(["openvaf", source, "-o", output], capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise ModelError("openvaf is not on PATH, so the model cannot be compiled") from error
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"openvaf ran past {TIMEOUT} s on {source}") from error
    if result.returncode != 0 or not os.path.isfile(output):
        detail = (result.stderr or result.stdout).strip().splitlines()
        raise ModelError(f"openvaf failed on {source}: {detail[-1] if detail else result.returncode}")
    return output


def emf_amplitude(dbm, source_ohms=SOURCE_OHMS):
    """Differential peak EMF of a source that makes dbm available."""
    return math.sqrt(8 * source_ohms * 10 ** (dbm / 10 - 3))


def intermediate_hz(point):
    return abs(point.rf_hz - point.lo_hz)


def settle_time(parameters):
    """Time for the slowest pole to settle, before the measuring window."""
    slowest = max(1 / (2 * math.pi * parameters[name]) for name in POLES)
    return max(LEAST_SETTLE, SETTLE_TIME_CONSTANTS * slowest)


def check_point(point):
    for name, frequency in (("RF", point.rf_hz), ("LO", point.lo_hz), ("IF", intermediate_hz(point))):
        if not frequency > 0:
            raise ModelError(f"the {name} frequency {frequency:.6g} Hz is not positive")
        cycles = frequency * WINDOW
        if abs(cycles - round(cycles)) > 1e-6:
            raise ModelError(f"the {name} frequency {frequency:.6g} Hz does not fit whole periods "
                             f"into the {WINDOW:.3g} s window")
    for name, dbm in (("RF", point.rf_dbm), ("LO", point.lo_dbm)):
        if not math.isfinite(dbm):
            raise ModelError(f"the {name} power {dbm} dBm is not a finite number")


def number(value):
    return f"{value:.12g}"


def deck_text(parameters, points, temperature, stop, library, raw):
    """A deck with one model instance, its sources and its load for each point."""
    lines = ["* mixer model sweep", "", ".model mixer dowqcal_mixer"]
    lines += [f"+ {name}={number(parameters[name])}" for name in PARAMETERS]
    lines += ["", f".temp {number(temperature)}"]

    for index, point in enumerate(points):
        rf = emf_amplitude(point.rf_dbm) / 2
        lo = emf_amplitude(point.lo_dbm) / 2
        lines += [
            "",
            f"* point {index}, RF {point.rf_hz / 1e9:g} GHz at {point.rf_dbm:g} dBm, "
            f"LO {point.lo_hz / 1e9:g} GHz at {point.lo_dbm:g} dBm",
            f"vrf_p{index} rf_source_p{index} 0 dc 0 sin(0 {number(rf)} {number(point.rf_hz)})",
            f"vrf_n{index} rf_source_n{index} 0 dc 0 sin(0 {number(-rf)} {number(point.rf_hz)})",
            f"vlo_p{index} lo_source_p{index} 0 dc 0 sin(0 {number(lo)} {number(point.lo_hz)})",
            f"vlo_n{index} lo_source_n{index} 0 dc 0 sin(0 {number(-lo)} {number(point.lo_hz)})",
            f"rrf_p{index} rf_source_p{index} rf_p{index} {number(SOURCE_OHMS / 2)}",
            f"rrf_n{index} rf_source_n{index} rf_n{index} {number(SOURCE_OHMS / 2)}",
            f"rlo_p{index} lo_source_p{index} lo_p{index} {number(SOURCE_OHMS / 2)}",
            f"rlo_n{index} lo_source_n{index} lo_n{index} {number(SOURCE_OHMS / 2)}",
            f"nmixer{index} rf_p{index} rf_n{index} lo_p{index} lo_n{index} out_p{index} out_n{index} mixer",
            f"rload{index} out_p{index} out_n{index} {number(LOAD_OHMS)}",
            # bleeds fix the common mode where a follower's current limit holds it
            f"rbleed_p{index} out_p{index} 0 {number(BLEED_OHMS)}",
            f"rbleed_n{index} out_n{index} 0 {number(BLEED_OHMS)}",
            f".save v(rf_source_p{index}) v(rf_source_n{index}) v(out_p{index}) v(out_n{index})",
        ]

    lines += ["", ".control", f"pre_osdi {library}", "set num_threads=1",
              f"tran {number(STEP)} {number(stop)} 0 {number(STEP)}",
              f"write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_points(parameters, points, *, osdi, temperature=TEMPERATURE, folder=None, name="points"):
    """Gain and IF output power of each point, all from one ngspice run."""
    parameters = check_parameters(parameters)
    points = [Point(*point) for point in points]
    if not points:
        raise ModelError("no points to run")
    for point in points:
        check_point(point)
    if not (math.isfinite(temperature) and temperature > -273.15):
        raise ModelError(f"the temperature {temperature} C is not a temperature")
    if not os.path.isfile(osdi):
        raise ModelError(f"the compiled model {osdi} does not exist, so compile model/mixer.va first")
    osdi = os.path.abspath(osdi)
    folder = os.path.abspath(folder or os.path.dirname(osdi))
    os.makedirs(folder, exist_ok=True)

    # ngspice splits the osdi command at spaces and takes no quotes
    library = os.path.relpath(osdi, folder)
    if any(character.isspace() for character in library):
        raise ModelError(f"ngspice cannot load {library}, whose path holds a space")

    # write the deck
    stop = settle_time(parameters) + WINDOW
    raw = f"{name}.raw"
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck_text(parameters, points, temperature, stop, library, raw))
    if os.path.exists(os.path.join(folder, raw)):
        os.remove(os.path.join(folder, raw))

    # simulate
    count = f"{len(points)} point" + ("s" if len(points) > 1 else "")
    report(f"{count} in one ngspice run, {stop * 1e9:.2f} ns, deck {path}")
    log = os.path.splitext(path)[0] + ".log"
    deck.run(path, folder, TIMEOUT)
    if not os.path.isfile(os.path.join(folder, raw)):
        raise ModelError(f"ngspice wrote no raw file, see {log}")
    data = rawfile.read_raw(os.path.join(folder, raw))
    time = mixer.waveform(data, "time")
    if time[-1] < stop * (1 - 1e-9):
        raise ModelError(f"the run stopped at {time[-1]:.4g} s, short of {stop:.4g} s")

    # measure each point
    results = []
    for index, point in enumerate(points):
        source = [f"rf_source_p{index}", f"rf_source_n{index}"]
        load = [f"out_p{index}", f"out_n{index}"]
        gain = mixer.conversion_gain_db(data, source, load, point.rf_hz, intermediate_hz(point),
                                        SOURCE_OHMS, LOAD_OHMS)
        amplitude = mixer.differential_tone(data, *load, intermediate_hz(point), length=WINDOW)
        power = spectrum.dbm(mixer.delivered_power(amplitude, LOAD_OHMS))
        if not (math.isfinite(gain) and math.isfinite(power)):
            raise mixer.MeasureError(f"point {index} gave a gain or power that is not finite")
        results.append(Result(point, float(gain), float(power)))
    return results


def gain_db(parameters, rf_hz, lo_hz, rf_dbm, lo_dbm, *, osdi, temperature=TEMPERATURE, folder=None):
    """Conversion gain at one point, in dB."""
    point = Point(rf_hz, lo_hz, rf_dbm, lo_dbm)
    return run_points(parameters, [point], osdi=osdi, temperature=temperature, folder=folder,
                      name="gain")[0].gain_db


def compression_point(powers_dbm, gains_db, drop_db=1.0):
    """Input power where the gain first falls drop_db below its value at the lowest power."""
    powers = np.asarray(powers_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if powers.shape != gains.shape or powers.ndim != 1 or len(powers) < 2:
        raise mixer.MeasureError("the compression sweep needs matching powers and gains, two or more")
    if np.any(np.diff(powers) <= 0):
        raise mixer.MeasureError("the compression sweep's powers must rise")
    if not np.all(np.isfinite(gains)):
        raise mixer.MeasureError("the compression sweep holds a gain that is not finite")
    compression = gains[0] - gains
    beyond = np.nonzero(compression >= drop_db)[0]
    if len(beyond) == 0:
        raise mixer.MeasureError(
            f"the gain falls only {compression.max():.3f} dB below its small-signal value "
            f"up to {powers[-1]:g} dBm, so the {drop_db:g} dB point lies beyond the sweep")
    upper = beyond[0]
    lower = upper - 1
    share = (drop_db - compression[lower]) / (compression[upper] - compression[lower])
    return float(powers[lower] + share * (powers[upper] - powers[lower]))


def sweep(parameters, *, osdi, temperature=TEMPERATURE, folder=None):
    """The four figures of the model bench, from one ngspice run."""
    gain_point = [Point(RF_HZ, LO_HZ, SMALL_DBM, LO_DBM)]
    compression = [Point(COMPRESSION_RF_HZ, COMPRESSION_LO_HZ, dbm, LO_DBM) for dbm in COMPRESSION_DBM]
    band = [Point(LO_HZ + intermediate, LO_HZ, SMALL_DBM, LO_DBM) for intermediate in BAND_HZ]
    low_lo = [Point(RF_HZ, LO_HZ, SMALL_DBM, LOW_LO_DBM)]
    points = gain_point + compression + band + low_lo

    results = run_points(parameters, points, osdi=osdi, temperature=temperature, folder=folder,
                         name="sweep")
    gains = [result.gain_db for result in results]
    compression_gains = gains[1:1 + len(compression)]
    band_gains = gains[1 + len(compression):1 + len(compression) + len(band)]
    return {
        "gain_db": float(gains[0]),
        "p1db_in_dbm": compression_point(COMPRESSION_DBM, compression_gains),
        "flatness_db": float(max(band_gains) - min(band_gains)),
        "gain_lo12_db": float(gains[-1]),
    }


def curves(parameters, *, osdi, temperature=TEMPERATURE, folder=None):
    """Datasheet curves: gain over IF, gain over LO power and IF power over RF power."""
    band = [Point(LO_HZ + intermediate, LO_HZ, SMALL_DBM, LO_DBM) for intermediate in BAND_HZ]
    lo_power = [Point(RF_HZ, LO_HZ, SMALL_DBM, dbm) for dbm in LO_POWER_DBM]
    transfer = [Point(COMPRESSION_RF_HZ, COMPRESSION_LO_HZ, dbm, LO_DBM) for dbm in TRANSFER_DBM]
    results = run_points(parameters, band + lo_power + transfer, osdi=osdi, temperature=temperature,
                         folder=folder, name="curves")

    band_results = results[:len(band)]
    lo_results = results[len(band):len(band) + len(lo_power)]
    transfer_results = results[len(band) + len(lo_power):]
    return {
        "gain_over_if": [(intermediate_hz(item.point), item.gain_db) for item in band_results],
        "gain_over_lo_power": [(item.point.lo_dbm, item.gain_db) for item in lo_results],
        "output_over_input": [(item.point.rf_dbm, item.if_dbm) for item in transfer_results],
    }


CURVE_COLUMNS = {
    "gain_over_if": ("if_hz", "gain_db"),
    "gain_over_lo_power": ("lo_dbm", "gain_db"),
    "output_over_input": ("rf_dbm", "if_dbm"),
}


def write_curves(found, folder):
    """Write one CSV file for each curve into folder and return their paths."""
    paths = []
    for name, columns in CURVE_COLUMNS.items():
        path = os.path.join(folder, f"{name}.csv")
        with open(path, "w") as handle:
            handle.write(",".join(columns) + "\n")
            for first, second in found[name]:
                handle.write(f"{first:.6g},{second:.6f}\n")
        paths.append(path)
    return paths


def corner_temperature():
    """The corner's temperature from signoff's environment, else the default."""
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None or not text.strip():
        return TEMPERATURE
    try:
        value = float(text)
    except ValueError as error:
        raise ModelError(f"SIGNOFF_TEMP is {text!r}, not a temperature") from error
    if not math.isfinite(value):
        raise ModelError(f"SIGNOFF_TEMP is {text!r}, not a temperature")
    return value


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model")
    parser.add_argument("action", choices=["sweep", "curves"],
                        help="sweep prints the four figures, curves writes the datasheet curves as CSV")
    parser.add_argument("--parameters", required=True, help="JSON file of the model's parameters")
    parser.add_argument("--out", required=True, help="folder for the compiled model, decks and results")
    parser.add_argument("--temperature", type=float,
                        help="simulation temperature in C, which sets v_T "
                             "(default: $SIGNOFF_TEMP where signoff sets it, else 27)")
    parser.add_argument("--model", default=SOURCE, help="Verilog-A source of the model")
    options = parser.parse_args(arguments)

    try:
        temperature = options.temperature
        if temperature is None:
            temperature = corner_temperature()
        parameters = read_parameters(options.parameters)
        report(f"parameters from {options.parameters}, at {temperature:g} C")
        report(f"compiling {options.model} into {options.out}")
        osdi = compile_model(options.out, options.model)

        if options.action == "sweep":
            figures = sweep(parameters, osdi=osdi, temperature=temperature, folder=options.out)
            for name, value in figures.items():
                print(f"{name} = {value:.4f}")
        else:
            found = curves(parameters, osdi=osdi, temperature=temperature, folder=options.out)
            for path in write_curves(found, options.out):
                report(f"wrote {path}")
    except FAILURES as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
