"""Figures of UMBAR from what ngspice wrote: S-parameters, noise figure, supply current and tone envelopes."""

import math
from pathlib import Path

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0  # noise figure is referred to a 290 K source, whatever the circuit temperature
SPARAMETERS = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")


class MeasureError(Exception):
    """A file that is missing, garbled or holds no data where a figure needs it."""


# READING

def read_table(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector takes two columns under its name and comes back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; the simulation did not write it")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: a data row is not numeric ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} columns of the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {}
    for name in (header[0], *names):
        where = [index for index, word in enumerate(header) if word.lower() == name.lower()]
        if not where:
            raise MeasureError(f"{path}: no column {name} (has {' '.join(header)})")
        if len(where) == 1:
            columns[name] = data[:, where[0]]
        elif len(where) == 2 and where[1] == where[0] + 1:
            columns[name] = data[:, where[0]] + 1j * data[:, where[1]]
        else:
            raise MeasureError(f"{path}: column {name} appears {len(where)} times")
    scale = columns.pop(header[0])
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: the {header[0]} column is not in order")
    columns["scale"] = scale
    return columns


def read_network(paths):
    """One two-port from one or more sweeps, sorted by frequency, repeated points dropped."""
    tables = [read_table(path, SPARAMETERS) for path in paths]
    frequency = np.concatenate([table["scale"] for table in tables])
    matrix = np.stack([np.stack([np.concatenate([table[f"S_{row}_{column}"] for table in tables]) for column in (1, 2)], axis=-1)
                       for row in (1, 2)], axis=-2)
    frequency, keep = np.unique(frequency, return_index=True)
    return skrf.Network(frequency=frequency, s=matrix[keep], z0=50, f_unit="Hz")


# PICKS

def within(frequency, values, low, high):
    """The values between low and high, both ends included."""
    frequency, values = np.asarray(frequency), np.asarray(values)
    chosen = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not np.any(chosen):
        raise MeasureError(f"no point between {low:.4g} and {high:.4g} Hz")
    return values[chosen]


def least(frequency, values, low, high):
    return float(np.min(within(frequency, values, low, high)))


def greatest(frequency, values, low, high):
    return float(np.max(within(frequency, values, low, high)))


def at(frequency, values, where):
    """Linear interpolation, refusing a point outside the sweep."""
    frequency = np.asarray(frequency)
    if not frequency[0] <= where <= frequency[-1]:
        raise MeasureError(f"{where:.4g} Hz lies outside the sweep")
    return float(np.interp(where, frequency, np.asarray(values)))


# TWO-PORTS

def db20(values):
    return 20 * np.log10(np.abs(values))


def rollett(network):
    """Rollett's k and |delta| = |S11 S22 - S12 S21| at every point."""
    s = network.s
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    return np.real(network.stability), delta


# NOISE

def noise_figure_db(input_noise, source_ohms):
    """Noise figure from the input-referred noise density (V/sqrt(Hz)) of a circuit whose source resistor is silent.

    The circuit's own noise is at its own temperature; the source's is taken at 290 K.
    """
    input_noise = np.asarray(input_noise, dtype=float)
    if np.any(input_noise < 0) or source_ohms <= 0:
        raise MeasureError("noise density and source resistance must be positive")
    factor = 1 + input_noise ** 2 / (4 * BOLTZMANN * REFERENCE_KELVIN * source_ohms)
    return 10 * np.log10(factor)


# SUPPLY

def window_mean(time, values, start, stop):
    time, values = np.asarray(time), np.asarray(values)
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the run from {time[0]:.4g} to {time[-1]:.4g} s does not cover {start:.4g} to {stop:.4g} s")
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 2:
        return float(np.interp((start + stop) / 2, time, values))
    return float(np.trapezoid(values[chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0]))


def settle_error_pct(early, final, started=1e-3):
    """Supply current error against its final value; a bias that never starts is 100 %."""
    if abs(final) < started:
        return 100.0
    return 100 * abs(early - final) / abs(final)


# TONES

def tone_amplitude(time, values, frequency, start, stop):
    """Amplitude of one tone over a whole number of its periods that fits in start to stop."""
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise MeasureError("the window holds no whole period of the tone")
    time, values = np.asarray(time), np.asarray(values)
    stop = start + periods / frequency
    if time[0] > start or time[-1] < stop * (1 - 1e-12):
        raise MeasureError(f"the run from {time[0]:.4g} to {time[-1]:.4g} s does not cover {start:.4g} to {stop:.4g} s")
    points = max(64, 64 * periods)
    grid = np.linspace(start, stop, points, endpoint=False)
    sampled = np.interp(grid, time, values)
    phase = 2 * np.pi * frequency * grid
    return float(2 * abs(np.mean(sampled * np.exp(-1j * phase))))


def envelope(time, values, frequency, start, stop, step):
    """Amplitude over a sliding window of one period, every step seconds: (window centres, amplitudes)."""
    period = 1 / frequency
    starts = np.arange(start, stop - period * (1 - 1e-9), step)
    if not len(starts):
        raise MeasureError("the span is shorter than one period")
    return starts + period / 2, np.array([tone_amplitude(time, values, frequency, one, one + period) for one in starts])


def settle_time(centres, amplitudes, event, final, tolerance_db=1.0):
    """Time from the event until the amplitude stays within tolerance of final.

    It is 0 if the amplitude never left, and infinite if it is still outside at the end of the window.
    """
    centres, amplitudes = np.asarray(centres), np.asarray(amplitudes)
    after = centres >= event
    if not np.any(after) or final <= 0:
        raise MeasureError("no envelope after the event, or no final amplitude")
    error = np.abs(db20(np.maximum(amplitudes[after], 1e-30) / final))
    outside = np.nonzero(error > tolerance_db)[0]
    if not len(outside):
        return 0.0
    if outside[-1] == len(error) - 1:
        return math.inf
    return float(centres[after][outside[-1] + 1] - event)
