"""Waveform measurements shared by the Lynsa benches."""

import math

import numpy


class MeasureError(Exception):
    pass


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(header) < 2 or header[0] != "time":
        raise MeasureError(f"{path}: no header with time and vectors")
    if not rows:
        raise MeasureError(f"{path}: no samples")
    try:
        data = numpy.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a row that is not numbers")
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: a sample that is not finite")
    if numpy.any(numpy.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def _window(time, values, start, stop, points):
    if stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} outside the run {time[0]} to {time[-1]}")
    grid = numpy.linspace(start, stop, points)
    return grid, numpy.interp(grid, time, values)


def value_at(time, values, moment):
    if moment < time[0] or moment > time[-1]:
        raise MeasureError(f"time {moment} outside the run {time[0]} to {time[-1]}")
    return float(numpy.interp(moment, time, values))


def mean(time, values, start, stop, points=4001):
    grid, samples = _window(time, values, start, stop, points)
    return numpy.trapezoid(samples, grid) / (stop - start)


def phasor(time, values, frequency, start, cycles, points_per_cycle=200):
    """Fundamental at frequency over whole cycles from start, as a complex amplitude.

    The phase is that of a cosine: a signal cos(w t + p) gives angle p.
    """
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError("a phasor needs a whole number of cycles")
    stop = start + cycles / frequency
    grid, samples = _window(time, values, start, stop, int(cycles * points_per_cycle) + 1)
    turn = numpy.exp(-2j * math.pi * frequency * grid)
    return 2 * numpy.trapezoid(samples * turn, grid) / (stop - start)


def dbm(watts):
    if not watts > 0:
        raise MeasureError(f"power {watts} W has no dBm value")
    return 10 * math.log10(watts / 1e-3)


def falls(amplitudes):
    """Steps of a staircase that do not rise over the step below."""
    if len(amplitudes) < 2:
        raise MeasureError("a staircase needs two steps or more")
    return sum(1 for below, above in zip(amplitudes, amplitudes[1:]) if not above > below)


def order_errors(codes, amplitudes):
    """Pairs of samples whose output order differs from their code order."""
    if len(codes) != len(amplitudes) or len(codes) < 2:
        raise MeasureError("codes and amplitudes must pair up, two or more")
    errors = 0
    for first in range(len(codes)):
        for second in range(first + 1, len(codes)):
            code_step = codes[second] - codes[first]
            output_step = amplitudes[second] - amplitudes[first]
            if code_step == 0:
                raise MeasureError(f"code {codes[first]} appears twice")
            if code_step * output_step <= 0:
                errors += 1
    return errors


def phase_spread(phases_degrees):
    """Largest difference between phases, taken on the circle."""
    if len(phases_degrees) < 2:
        raise MeasureError("a spread needs two phases or more")
    reference = phases_degrees[0]
    unwrapped = [reference + (phase - reference + 180) % 360 - 180 for phase in phases_degrees]
    return max(unwrapped) - min(unwrapped)


class TrimProcedure:
    """The tester's trim search against a stepped threshold.

    Until some code has read high, a code's ladder rises in coarse steps from
    the floor. After that, each code's ladder starts one fine step above the
    best level so far and rises one fine step a strobe while the comparator
    reads high, so a code whose first strobe reads low costs that one strobe.
    The picked code is then within one fine step of the best detector level.
    """

    def __init__(self, floor, coarse_step, fine_step):
        self.floor = floor
        self.coarse_step = coarse_step
        self.fine_step = fine_step
        self.best_code = None
        self.best_level = None

    def ladder(self, first, count):
        """Threshold levels of strobes first to first + count - 1 of the next code."""
        if self.best_code is None:
            return [self.floor + (first + index) * self.coarse_step for index in range(count)]
        return [self.best_level + (first + index + 1) * self.fine_step for index in range(count)]

    def record(self, code, decisions):
        """decisions: comparator outputs (True for high) along the code's ladder"""
        if not decisions:
            raise MeasureError(f"trim code {code} has no strobe")
        highs = 0
        for decision in decisions:
            if not decision:
                break
            highs += 1
        else:
            raise MeasureError(f"trim code {code}: the comparator never read low, the ladder is too short")
        if highs > 0:
            self.best_level = self.ladder(highs - 1, 1)[0]
            self.best_code = code
        return highs


def strobes_needed(decisions):
    """Strobes the procedure spends: up to and including the first low."""
    for index, decision in enumerate(decisions):
        if not decision:
            return index + 1
    raise MeasureError("the comparator never read low")
