"""Tones from transient waveforms."""

import numpy as np
from scipy.interpolate import CubicSpline


class SpectrumError(Exception):
    pass


def uniform(time, value, start, length, points):
    """Resample a waveform onto a uniform grid of points over [start, start + length)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise SpectrumError("time and value must be one-dimensional and of equal length")
    if not np.all(np.isfinite(value)):
        raise SpectrumError("the waveform holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise SpectrumError("time does not increase")
    if start < time[0] or start + length > time[-1] * (1 + 1e-12):
        raise SpectrumError(
            f"window {start:.4g} to {start + length:.4g} s lies outside the run, "
            f"{time[0]:.4g} to {time[-1]:.4g} s")
    grid = start + np.arange(points) * (length / points)

    # fit a spline to the window and a few steps either side only
    first = max(int(np.searchsorted(time, start)) - 4, 0)
    last = min(int(np.searchsorted(time, start + length)) + 4, len(time))
    segment_time, keep = np.unique(time[first:last], return_index=True)
    if len(segment_time) < 4:
        raise SpectrumError("the window holds too few time points")
    return CubicSpline(segment_time, value[first:last][keep])(grid)


def tone(time, value, frequency, start, length, points=8192):
    """Complex peak amplitude of the tone at frequency over whole periods of a window."""
    cycles = frequency * length
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise SpectrumError(
            f"{frequency:.6g} Hz does not fit whole periods into a {length:.6g} s window")
    if frequency >= points / (2 * length):
        raise SpectrumError(f"{points} points over {length:.4g} s cannot resolve {frequency:.4g} Hz")
    samples = uniform(time, value, start, length, points)
    spectrum = np.fft.rfft(samples) / points
    return 2 * spectrum[int(round(cycles))]


def decibels_of_power(watts):
    if watts <= 0 or not np.isfinite(watts):
        raise SpectrumError(f"power {watts!r} W has no value in dB")
    return 10 * np.log10(watts)


def dbm(watts):
    return decibels_of_power(watts) + 30
