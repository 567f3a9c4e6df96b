"""Model bench: the model's parameters from block runs, then the model's figures."""

import json
import math
import os
import re
import sys

import numpy as np

from measure import calibrate, deck, model

CODES = calibrate.CODES
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
# The rf and lo attenuation has no measurable roll-off where the fit's slope is
# not positive; the pole then stands at this frequency, far above every tone.
NO_POLE_HZ = 10e12


def trimmed_code(output):
    """The code that the search settles on: the highest code whose margin is positive, else 0."""
    margins = {}
    for line in output.splitlines():
        match = re.match(r"\s*trial\s+(\S+)\s+(\S+)\s+(\S+)\s*$", line)
        if match:
            margins[int(float(match.group(1)))] = float(match.group(2))
    missing = [code for code in range(CODES) if code not in margins]
    if missing:
        raise deck.DeckError(f"the trim run gave no margin for codes {missing}")
    kept = [code for code in range(CODES) if margins[code] > 0]
    if kept and kept != list(range(len(kept))):
        raise deck.DeckError(f"the margins are not monotonic: positive at codes {kept}")
    return max(kept) if kept else 0


def points(output):
    """The 'point NAME VALUE' lines of a run as a dict."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"\s*point\s+(\w+)\s+(\S+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def require(found, names, run):
    missing = [name for name in names if name not in found]
    if missing:
        raise deck.DeckError(f"the {run} run printed no {', '.join(missing)}")
    return [found[name] for name in names]


def read_complex(path):
    """Frequency and complex value columns of an ngspice wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise deck.DeckError(f"cannot read {path}: {error}") from error
    if table.shape[1] < 3 or table.shape[0] < 1:
        raise deck.DeckError(f"{path} has {table.shape[1]} columns, not frequency, real and imaginary")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def read_real(path):
    """Sweep and value columns of an ngspice wrdata file of a DC sweep."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise deck.DeckError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 2 or table.shape[0] < 3:
        raise deck.DeckError(f"{path} is not a sweep of one real value")
    return table[:, 0], table[:, 1]


def small_signal_slope(sweep, values):
    """Slope at zero from the two points either side of it."""
    below = sweep[sweep < 0]
    above = sweep[sweep > 0]
    if len(below) == 0 or len(above) == 0:
        raise deck.DeckError("the DC sweep does not straddle zero")
    low, high = below.max(), above.min()
    return (values[sweep == high][0] - values[sweep == low][0]) / (high - low)


def pole_frequency(frequency, impedance):
    """Frequency where the node's impedance has fallen to its low-frequency value over root 2."""
    magnitude = np.abs(impedance)
    corner = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < corner)[0]
    if len(below) == 0 or below[0] == 0:
        raise deck.DeckError("the output node's impedance never falls to its corner")
    k = below[0]
    fraction = (magnitude[k - 1] - corner) / (magnitude[k - 1] - magnitude[k])
    return float(np.exp(np.log(frequency[k - 1]) + fraction * (np.log(frequency[k]) - np.log(frequency[k - 1]))))


def fit_single_pole(frequency, ratio):
    """Low-frequency gain and pole of |a(f)| = gain / sqrt(1 + (f/pole)^2), least squares in 1/|a|^2."""
    magnitude = np.abs(ratio)
    if np.any(magnitude <= 0):
        raise deck.DeckError("an attenuation point is zero")
    slope, intercept = np.polyfit(frequency ** 2, 1 / magnitude ** 2, 1)
    if intercept <= 0:
        raise deck.DeckError("the attenuation does not fit one pole")
    gain = 1 / math.sqrt(intercept)
    pole = math.sqrt(intercept / slope) if slope > 0 else NO_POLE_HZ
    return gain, min(pole, NO_POLE_HZ)


def parameters_from_runs(point, folder, temperature):
    """The model's parameters from the core run's points and files and the transconductance run."""
    tail, drop, follower_p, follower_n = require(point, ["tail", "drop", "follower_p", "follower_n"], "core")
    # the weaker follower sets the limit of the differential output
    follower = min(follower_p, follower_n)
    thermal = BOLTZMANN_OVER_CHARGE * (temperature + 273.15)

    # degeneration from the pair's DC slope with its tails joined
    sweep, output = read_real(os.path.join(folder, "pair_dc.txt"))
    slope = small_signal_slope(sweep, output)
    emitter = 1 / slope - 2 * thermal / tail
    if emitter < 0:
        raise deck.DeckError(f"the pair's DC transconductance, {1e3 * slope:.1f} mS, exceeds that of an "
                             f"undegenerated pair at {1e3 * tail:.2f} mA")

    # RF drive: the ports' division times the pair's roll-off from its DC slope
    # The model's tanh sees the base voltage that would give the pair's RF
    # current at DC, so the losses in the bases and the bridge come in ahead of it.
    frequency, rf_ratio = read_complex(os.path.join(folder, "rf_ratio.txt"))
    pair_frequency, transconductance = read_complex(os.path.join(folder, "transconductance.txt"))
    if len(pair_frequency) != len(frequency) or np.any(np.abs(pair_frequency - frequency) > 1):
        raise deck.DeckError("the port and pair runs have different frequencies")
    drive = np.abs(rf_ratio) * np.abs(transconductance) / slope
    rf_gain, rf_pole = fit_single_pole(frequency, drive)
    frequency, lo_ratio = read_complex(os.path.join(folder, "lo_ratio.txt"))
    lo_gain, lo_pole = fit_single_pole(frequency, lo_ratio)

    frequency, node = read_complex(os.path.join(folder, "core_node.txt"))
    pole = pole_frequency(frequency, node)
    # follower EMF and output resistance, both with the load opened
    frequency, gain = read_complex(os.path.join(folder, "buffer_gain.txt"))
    buffer_gain = abs(gain[0])
    frequency, output = read_complex(os.path.join(folder, "buffer_output.txt"))
    rout = abs(output[0])

    return {
        "i_tail": tail,
        "r_emitter": emitter,
        "r_load": drop / (tail / 2),
        "f_pole": pole,
        "buffer_gain": buffer_gain,
        "buffer_rout": rout,
        "buffer_current": follower,
        "rf_gain": rf_gain,
        "rf_pole": rf_pole,
        "lo_gain": lo_gain,
        "lo_pole": lo_pole,
    }


def bits(code):
    return {f"bit{k}": (code >> k) & 1 for k in range(5)}


def measure_parameters(root, folder, temperature):
    print("model: replica drop at each of the 32 codes, core disabled")
    trim = deck.assemble("benches/model_trim.sp", root, folder, "trim.sp")
    code = trimmed_code(deck.run(trim, folder, timeout=1800))
    print(f"model: the search settles on code {code}")

    print("model: core, buffer and port runs at that code")
    core = deck.assemble("benches/model_core.sp", root, folder, "core.sp", bits(code))
    point = points(deck.run(core, folder, timeout=1800))
    levels = require(point, ["rf_p", "rf_n", "lo_p", "lo_n", "if_p", "if_n"], "core")
    rf_p, rf_n, lo_p, lo_n, if_p, if_n = levels

    print("model: the RF pair with the switches steered, tails joined at DC and as drawn at RF")
    steered = dict(bits(code), rf_p_level=rf_p, rf_n_level=rf_n, lo_level=(lo_p + lo_n) / 2,
                   if_p_level=if_p, if_n_level=if_n)
    for joined, name in ((1, "pair_joined.sp"), (0, "pair_drawn.sp")):
        run = deck.assemble("benches/model_transconductance.sp", root, folder, name,
                            dict(steered, joined=joined))
        deck.run(run, folder, timeout=1800)

    return code, parameters_from_runs(point, folder, temperature)


def main():
    root = os.getcwd()
    try:
        folder = deck.environment("SIGNOFF_DIR")
        temperature = float(deck.environment("SIGNOFF_TEMP"))
        code, parameters = measure_parameters(root, folder, temperature)
        with open(os.path.join(folder, "parameters.json"), "w") as handle:
            json.dump(parameters, handle, indent=2)
        print("model: parameters written to parameters.json")

        print("model: compiling model/mixer.va and sweeping it")
        osdi = model.compile_model(folder)
        figures = model.sweep(parameters, osdi=osdi, temperature=temperature, folder=folder)
    except (ValueError,) + model.FAILURES as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    print(f"parameter_code = {code}")
    for name, value in parameters.items():
        print(f"parameter_{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
