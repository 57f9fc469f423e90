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


def spread_on_circle(values, turn):
    """Largest difference between values that repeat every turn, such as phases."""
    if len(values) < 2:
        raise MeasureError("a spread needs two values or more")
    unwrapped = _unwrap(values, turn)
    return max(unwrapped) - min(unwrapped)


def _unwrap(values, turn):
    reference = values[0]
    return [reference + (value - reference + turn / 2) % turn - turn / 2 for value in values]


def phase_spread(phases_degrees):
    """Largest difference between phases, taken on the circle."""
    return spread_on_circle(phases_degrees, 360.0)


def inl_lsb(code, amplitude, full_amplitude, full_code=126):
    """Amplitude INL of a code against the line from zero through full code, in LSB.

    Positive where the code's output lies above the line.
    """
    if not full_amplitude > 0:
        raise MeasureError(f"full-code amplitude {full_amplitude} is not positive")
    if not 0 < code < full_code:
        raise MeasureError(f"code {code} is not between zero and full code {full_code}")
    if not amplitude >= 0:
        raise MeasureError(f"amplitude {amplitude} of code {code} is not a magnitude")
    return full_code * amplitude / full_amplitude - code


def endpoint_inl(amplitudes):
    """INL of every code, in LSB, against the line through the first and the last code."""
    if len(amplitudes) < 3:
        raise MeasureError("an endpoint fit needs three codes or more")
    first, last = amplitudes[0], amplitudes[-1]
    if not all(numpy.isfinite(amplitudes)) or not last > first:
        raise MeasureError(f"the last code's amplitude {last} is not above the first's {first}")
    step = (last - first) / (len(amplitudes) - 1)
    return [(amplitude - first) / step - code for code, amplitude in enumerate(amplitudes)]


def largest_magnitude(values):
    if not values:
        raise MeasureError("no value to take the largest of")
    return max(abs(value) for value in values)


def ratio_error_pct(full_amplitude, half_amplitude, vdd, vdd2):
    """Per-cell ratio of a VDD2 cell over a VDD cell against the supply ratio, in percent.

    Full code puts every cell on VDD2 and code 63 every cell on VDD, so their
    amplitudes stand for one cell of each kind.
    """
    if not (full_amplitude > 0 and half_amplitude > 0 and vdd > 0 and vdd2 > 0):
        raise MeasureError("amplitudes and supplies must be positive")
    return 100 * (full_amplitude / half_amplitude / (vdd2 / vdd) - 1)


def crossings(time, values, level, rising):
    """Times at which values cross level upwards (rising) or downwards, interpolated."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("a waveform needs matching time and values, two samples or more")
    above = values > level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulse_centres(time, values, level, start, stop):
    """Midpoints between each rise through level and the next fall, for pulses centred in the window."""
    rises = crossings(time, values, level, rising=True)
    falls = crossings(time, values, level, rising=False)
    centres = []
    for rise in rises:
        later = falls[falls > rise]
        if not later.size:
            continue
        centre = (rise + later[0]) / 2
        if start <= centre < stop:
            centres.append(centre)
    return centres


def plate_centre(time, plate, plate_level, clock, clock_level, start, stop, period):
    """Centre of a plate's pulses after the clock's rising edge, averaged over the window.

    No clock period may hold two plate pulses. A pulse centred just before the
    window's first edge falls outside it, so the window may hold one pulse
    fewer than clock periods, but never none. The result lies between 0 and
    one period.
    """
    edges = crossings(time, clock, clock_level, rising=True)
    if not edges.size:
        raise MeasureError("the clock has no rising edge")
    in_window = edges[(edges >= start) & (edges < stop)]
    if not in_window.size:
        raise MeasureError("the clock has no rising edge in the window")
    centres = pulse_centres(time, plate, plate_level, start, stop)
    if not centres or len(centres) < in_window.size - 1:
        raise MeasureError(f"{len(centres)} plate pulses against {in_window.size} clock periods in the window")
    owners = []
    for centre in centres:
        before = edges[edges <= centre]
        if not before.size:
            raise MeasureError("a plate pulse lies before the first clock edge")
        owners.append(before[-1])
    if len(set(owners)) != len(owners):
        raise MeasureError("two plate pulses in one clock period")
    offsets = _unwrap([(centre - owner) % period for centre, owner in zip(centres, owners)], period)
    return float(numpy.mean(offsets)) % period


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
