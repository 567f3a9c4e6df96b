"""Gain, isolation, power and HBT stress from a bench's raw file."""

import numpy as np

from measure import netlist, spectrum

WINDOW = 1e-9


class MeasureError(Exception):
    pass


def waveform(data, name):
    key = name.lower()
    if key not in data:
        raise MeasureError(f"the raw file has no vector {name}")
    return data[key]


def last_window(data, length=WINDOW):
    time = waveform(data, "time")
    return time, time[-1] - length, length


def differential_tone(data, positive, negative, frequency, start=None, length=WINDOW):
    """Amplitude of a tone in positive - negative, over the last window unless start is given."""
    time = waveform(data, "time")
    if start is None:
        start = time[-1] - length
    difference = waveform(data, positive) - waveform(data, negative)
    return abs(spectrum.tone(time, difference, frequency, start, length))


def available_power(emf_amplitude, source_ohms):
    """Power that a source of this differential peak EMF gives a matched load."""
    return emf_amplitude ** 2 / (8 * source_ohms)


def delivered_power(amplitude, load_ohms):
    """Power of a differential peak amplitude across a load."""
    return amplitude ** 2 / (2 * load_ohms)


def conversion_gain_db(data, source, load, rf, intermediate, source_ohms, load_ohms):
    """IF power delivered over available RF power, in dB."""
    emf = differential_tone(data, *source, rf)
    output = differential_tone(data, *load, intermediate)
    return spectrum.decibels_of_power(delivered_power(output, load_ohms)) - spectrum.decibels_of_power(
        available_power(emf, source_ohms))


def isolation_db(data, source, load, lo, source_ohms, load_ohms):
    """Available LO power over the LO power delivered to the IF load, in dB."""
    emf = differential_tone(data, *source, lo)
    output = differential_tone(data, *load, lo)
    return spectrum.decibels_of_power(available_power(emf, source_ohms)) - spectrum.decibels_of_power(
        delivered_power(output, load_ohms))


def stage_gains_db(data, source, base, core, load, rf, intermediate):
    """Voltage gain of each stage in dB: EMF to base at RF, base at RF to core at IF, core to load at IF."""
    emf = differential_tone(data, *source, rf)
    rf_base = differential_tone(data, *base, rf)
    core_output = differential_tone(data, *core, intermediate)
    output = differential_tone(data, *load, intermediate)
    for name, value in (("source", emf), ("base", rf_base), ("core", core_output), ("load", output)):
        if value <= 0:
            raise MeasureError(f"the {name} tone is zero, so its stage gain is undefined")
    return {
        "input_db": 20 * np.log10(rf_base / emf),
        "core_db": 20 * np.log10(core_output / rf_base),
        "buffer_db": 20 * np.log10(output / core_output),
    }


def supply_power(data, supplies):
    """Mean power from the listed supply sources over the last window, in W."""
    time, start, length = last_window(data)
    total = 0.0
    for source, node in supplies:
        current = spectrum.uniform(time, supply_current(data, source), start, length, 4096)
        voltage = spectrum.uniform(time, waveform(data, node), start, length, 4096)
        total -= float(np.mean(current * voltage))
    return total


def supply_current(data, source):
    """Branch current of a voltage source, under either name that ngspice writes."""
    for name in (f"i({source})", f"{source}#branch"):
        if name.lower() in data:
            return data[name.lower()]
    raise MeasureError(f"the raw file has no current of {source}")


def hbt_list(texts, macro):
    """Collector and emitter nets of every npn13G2 under the macro instance."""
    library = {}
    instance = None
    for text in texts:
        library.update(netlist.subcircuits(text))
        try:
            instance = netlist.top_instance(text, macro)
        except netlist.NetlistError:
            pass
    if instance is None:
        raise MeasureError(f"no netlist holds the instance {macro}")
    found = []
    for path, nets in netlist.devices(library, instance, "npn13g2"):
        if len(nets) != 4:
            raise MeasureError(f"{path} has {len(nets)} nets, not 4")
        found.append((path, nets[0], nets[2]))
    if not found:
        raise MeasureError(f"no npn13G2 under {macro}")
    return found


def code_at(data, index, bits=5):
    """The code on code0 to code4 at one point of the run, each bit read against half of vdd_lv there."""
    half = waveform(data, "vdd_lv")[index] / 2
    return sum(int(waveform(data, f"code{bit}")[index] > half) << bit for bit in range(bits))


def code_at_end(data, bits=5):
    """The code on code0 to code4 at the end of the run."""
    return code_at(data, -1, bits)


def node_voltage(data, net):
    if net == "0":
        return np.zeros_like(waveform(data, "time"))
    return waveform(data, net)


def worst_vce(data, hbts):
    """Highest collector-emitter voltage over the run, and the HBT that has it."""
    worst = None
    for path, collector, emitter in hbts:
        peak = float(np.max(node_voltage(data, collector) - node_voltage(data, emitter)))
        if not np.isfinite(peak):
            raise MeasureError(f"{path} has a collector-emitter voltage that is not finite")
        if worst is None or peak > worst[0]:
            worst = (peak, path)
    return worst
