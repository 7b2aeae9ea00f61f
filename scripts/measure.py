#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


# FILE INPUT

def read_wrdata(path):
    """Return the file as a float array, one row per line, columns t v1 t v2 ..."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # set wr_vecnames puts one line of names ahead of the data
    first = lines[0].split()
    if first and not any(_is_number(token) for token in first):
        lines = lines[1:]
        header = len(first)
    else:
        header = None

    rows = []
    for number, line in enumerate(lines, start=1 + (header is not None)):
        tokens = line.split()
        if not tokens:
            raise MeasureError(f"{path}: line {number} is blank inside the data (several sweeps in one file?)")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()[:60]!r}")
        if rows and len(row) != len(rows[0]):
            raise MeasureError(f"{path}: line {number} has {len(row)} columns, expected {len(rows[0])}")
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: no data lines")
    data = np.array(rows)
    if header is not None and header != data.shape[1]:
        raise MeasureError(f"{path}: first line is not numeric and does not match the {data.shape[1]} data columns")
    if data.shape[1] < 2 or data.shape[1] % 2:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected pairs of time and value")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data contains nan or inf")
    if data.shape[0] < 4:
        raise MeasureError(f"{path}: only {data.shape[0]} points")
    return data


def column(data, number):
    """Time and value of the vector written in position number (from 1) by wrdata."""
    count = data.shape[1] // 2
    if not 1 <= number <= count:
        raise MeasureError(f"column {number} requested, the file holds vectors 1 to {count}")
    return data[:, 2 * number - 2], data[:, 2 * number - 1]


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# WAVEFORM HELPERS

def _clean(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and value must be 1-D arrays of the same length")
    if t.size < 4:
        raise MeasureError(f"only {t.size} points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("data contains nan or inf")
    steps = np.diff(t)
    if np.any(steps < 0):
        raise MeasureError("time is not monotonic")

    # ngspice repeats a time point at some breakpoints; keep the later value
    keep = np.append(steps > 0, True)
    return t[keep], v[keep]


def _window(t, v, start, stop):
    if not stop > start:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the data ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    if inside.sum() < 4:
        raise MeasureError(f"only {inside.sum()} points between {start:g} and {stop:g} s")
    return times, values


def _mean(t, v):
    return np.trapezoid(v, t) / (t[-1] - t[0])


def _crossings(t, v, rising=True):
    """Linearly interpolated times at which v crosses zero."""
    if rising:
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        index = np.nonzero((v[:-1] >= 0) & (v[1:] < 0))[0]
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


# MEASUREMENTS

def frequency(t, v, start, stop):
    """Frequency in Hz from the rising zero crossings of v, less its mean, between start and stop."""
    t, v = _clean(t, v)
    times, values = _window(t, v, start, stop)
    edges = _crossings(times, values - _mean(times, values))
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings between {start:g} and {stop:g} s, at least 3 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def spectrum_dbm(t, v, f0, r_load, start, stop, samples_per_period=128):
    """Fundamental power in dBm into r_load, and second harmonic in dBc.

    The window is the last whole number of periods of f0 that ends at stop.
    """
    if not (f0 > 0 and r_load > 0):
        raise MeasureError("f0 and the load resistance must be positive")
    t, v = _clean(t, v)
    periods = math.floor((stop - start) * f0 + 1e-9)
    if periods < 2:
        raise MeasureError(f"window {start:g} to {stop:g} s holds {periods} periods of {f0:g} Hz, at least 2 needed")
    begin = stop - periods / f0
    times, values = _window(t, v, begin, stop)

    # a coarse step would bend the second harmonic by interpolation alone
    if np.max(np.diff(times)) > 0.1 / f0:
        raise MeasureError(f"time step up to {np.max(np.diff(times)):.3g} s is too coarse for {f0:g} Hz")

    count = periods * samples_per_period
    grid = begin + np.arange(count) * (periods / f0) / count
    uniform = np.interp(grid, times, values)
    uniform = uniform - uniform.mean()
    bins = np.fft.rfft(uniform)
    first = 2 * abs(bins[periods]) / count
    second = 2 * abs(bins[2 * periods]) / count
    if first <= 0:
        raise MeasureError("no fundamental")
    power = first ** 2 / (2 * r_load)
    pout_dbm = 10 * math.log10(power / 1e-3)
    hd2_dbc = 20 * math.log10(second / first) if second > 0 else -math.inf
    if not math.isfinite(hd2_dbc):
        raise MeasureError("second harmonic is exactly zero")
    return pout_dbm, hd2_dbc


def envelope(t, v):
    """Peak of |v| in each half cycle of a signal that swings about zero, at the time of the peak."""
    t, v = _clean(t, v)
    edges = np.nonzero(np.diff(np.signbit(v)))[0] + 1
    if edges.size < 3:
        raise MeasureError(f"{edges.size} zero crossings, too few for an envelope")

    # the first and last half cycles are cut by the data's ends, so they are dropped
    times = []
    peaks = []
    for low, high in zip(edges[:-1], edges[1:]):
        segment = np.abs(v[low:high])
        peak = low + int(np.argmax(segment))
        times.append(t[peak])
        peaks.append(segment.max())
    return np.array(times), np.array(peaks)


def t90(t, signal, t_start, final_window, is_envelope=False):
    """Time in ns from t_start until the envelope reaches and stays at 90% of its final value.

    The final value is the mean envelope over the last final_window seconds. A raw
    differential signal is reduced to its half-cycle peaks first.
    """
    t, signal = _clean(t, signal)
    if not final_window > 0:
        raise MeasureError("final window must be positive")
    if not t[0] <= t_start < t[-1] - final_window:
        raise MeasureError(f"t_start {t_start:g} s and final window {final_window:g} s do not fit in {t[0]:g} to {t[-1]:g} s")
    if is_envelope:
        times, values = t, signal
        final = _mean(*_window(t, signal, t[-1] - final_window, t[-1]))
    else:
        times, values = envelope(t, signal)
        tail = times >= t[-1] - final_window
        if tail.sum() < 2:
            raise MeasureError("fewer than 2 envelope points in the final window")
        final = values[tail].mean()
    if not final > 0:
        raise MeasureError(f"final envelope {final:g} is not positive")
    level = 0.9 * final

    after = times >= t_start
    times, values = times[after], values[after]
    if times.size < 2:
        raise MeasureError("no envelope points after t_start")
    if values[0] >= level:
        raise MeasureError("envelope is already at 90% of its final value at t_start")
    below = np.nonzero(values < level)[0]
    last = below[-1]
    if last == values.size - 1:
        raise MeasureError("envelope ends below 90% of its final value")

    # interpolate between the last point below and the first that stays above
    t0, t1 = times[last], times[last + 1]
    v0, v1 = values[last], values[last + 1]
    crossing = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    return (crossing - t_start) * 1e9


def worst(values, sense):
    """The worst of several figures: sense 'min' for a figure with a lower limit, 'max' for an upper one."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick a worst from")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a value is nan or infinite")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise MeasureError(f"sense must be 'min' or 'max', not {sense!r}")


# COMMAND LINE

def _parser():
    parser = argparse.ArgumentParser(description="Measure ngspice wrdata files (columns t v1 t v2 ...).")
    commands = parser.add_subparsers(dest="command", required=True)

    def common(name, text, several=False):
        command = commands.add_parser(name, help=text)
        command.add_argument("file")
        command.add_argument("--column", type=int, required=True, nargs="+" if several else None,
                             help="vector number in wrdata order, from 1")
        return command

    command = common("frequency", "frequency from rising zero crossings")
    command.add_argument("--start", type=float, required=True)
    command.add_argument("--stop", type=float, required=True)

    command = common("spectrum", "fundamental in dBm and second harmonic in dBc (worst over several columns)", True)
    command.add_argument("--f0", type=float, required=True)
    command.add_argument("--rload", type=float, required=True)
    command.add_argument("--start", type=float, required=True)
    command.add_argument("--stop", type=float, required=True)

    command = common("t90", "time to 90% of the final envelope")
    command.add_argument("--t-start", type=float, required=True)
    command.add_argument("--final", type=float, required=True, help="length of the final window in s")
    command.add_argument("--envelope", action="store_true", help="the column is already an envelope")
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        data = read_wrdata(arguments.file)
        if arguments.command == "frequency":
            figures = {"f_ghz": frequency(*column(data, arguments.column), arguments.start, arguments.stop) / 1e9}
        elif arguments.command == "spectrum":
            results = [spectrum_dbm(*column(data, number), arguments.f0, arguments.rload, arguments.start, arguments.stop)
                       for number in arguments.column]
            figures = {"pout_dbm": worst([power for power, _ in results], "min"),
                       "hd2_dbc": worst([harmonic for _, harmonic in results], "max")}
        else:
            figures = {"t90_ns": t90(*column(data, arguments.column), arguments.t_start, arguments.final,
                                     arguments.envelope)}
    except MeasureError as error:
        print(f"measure.py {arguments.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"measure.py {arguments.command}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
