#!/usr/bin/env python3
"""OFDM-like envelope for the decoder and the model, and its scores (`make ofdm`)."""

import argparse
import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet_measure as measure  # noqa: E402

SEED = 1
SUBCARRIERS = 64
OVERSAMPLING = 4
SYMBOLS = 32
SAMPLE_RATE = 20e6
CODES_FILE = "codes.hex"
ENVELOPE_FILE = "envelope.txt"
PLAYED_FILE = "played.txt"


# Every reading and scoring error is the datasheet's, so one handler serves both tools.
OfdmError = measure.DatasheetError


# Envelope

def envelope(seed=SEED, subcarriers=SUBCARRIERS, oversampling=OVERSAMPLING, symbols=SYMBOLS):
    """Magnitude of random QPSK on adjacent subcarriers around zero, through a zero-padded IFFT."""
    generator = numpy.random.default_rng(seed)
    size = subcarriers * oversampling
    bins = numpy.arange(-subcarriers // 2, subcarriers // 2) % size
    samples = []
    for _ in range(symbols):
        bits = generator.integers(0, 2, size=(2, subcarriers))
        spectrum = numpy.zeros(size, dtype=complex)
        spectrum[bins] = ((2 * bits[0] - 1) + 1j * (2 * bits[1] - 1)) / math.sqrt(2)
        samples.append(numpy.fft.ifft(spectrum) * size / math.sqrt(subcarriers))
    return numpy.abs(numpy.concatenate(samples))


def quantise(magnitude):
    """Codes 0 to 126, the peak at full code: round(126 |x| / max |x|)."""
    magnitude = numpy.asarray(magnitude, dtype=float)
    if magnitude.size == 0 or not numpy.all(numpy.isfinite(magnitude)) or numpy.any(magnitude < 0):
        raise OfdmError("an envelope needs finite magnitudes that are not negative")
    peak = magnitude.max()
    if not peak > 0:
        raise OfdmError("an envelope that is zero throughout has no peak to scale")
    return numpy.clip(numpy.rint(measure.FULL_CODE * magnitude / peak), 0, measure.FULL_CODE).astype(int)


def papr_db(values):
    values = numpy.asarray(values, dtype=float)
    mean_square = numpy.mean(values ** 2) if values.size else 0.0
    if not mean_square > 0:
        raise OfdmError("peak-to-average ratio of a signal with no power")
    return 10 * math.log10(numpy.max(values ** 2) / mean_square)


def write_envelope(folder):
    magnitude = envelope()
    codes = quantise(magnitude)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / CODES_FILE).write_text("".join(f"{code:02x}\n" for code in codes))
    (folder / ENVELOPE_FILE).write_text("".join(f"{value:.9f}\n" for value in magnitude / magnitude.max()))
    return codes, magnitude


# Files between the steps

def read_codes_hex(path):
    codes = []
    for index, line in enumerate(measure.read_text(path).splitlines(), 1):
        try:
            code = int(line.strip(), 16)
        except ValueError:
            raise OfdmError(f"{path}:{index}: '{line.strip()}' is not a hexadecimal code")
        if not 0 <= code <= measure.FULL_CODE:
            raise OfdmError(f"{path}:{index}: code {code} outside 0 to {measure.FULL_CODE}")
        codes.append(code)
    if not codes:
        raise OfdmError(f"{path} holds no code")
    return numpy.array(codes)


def read_column(path):
    values = [measure.number(line, f"{path}:{index}")
              for index, line in enumerate(measure.read_text(path).splitlines(), 1)]
    if not values:
        raise OfdmError(f"{path} holds no value")
    return numpy.array(values)


def read_played(path, codes):
    """The bench's lines 'index code amplitude phase', which must follow the codes played."""
    amplitudes = []
    for index, line in enumerate(measure.read_text(path).splitlines(), 1):
        where = f"{path}:{index}"
        fields = line.split()
        if len(fields) != 4:
            raise OfdmError(f"{where}: {len(fields)} fields where index, code, amplitude and phase belong")
        sample, code = measure.number(fields[0], where), measure.number(fields[1], where)
        if sample != len(amplitudes):
            raise OfdmError(f"{where}: sample {fields[0]} where sample {len(amplitudes)} belongs")
        if sample >= len(codes) or code != codes[len(amplitudes)]:
            raise OfdmError(f"{where}: code {fields[1]} was not the code played")
        amplitudes.append(measure.number(fields[2], where))
        measure.number(fields[3], where)
    if len(amplitudes) != len(codes):
        raise OfdmError(f"{path}: {len(amplitudes)} samples of {len(codes)} played")
    return numpy.array(amplitudes)


# Scores

def scores(codes, ideal, amplitudes, points):
    """RMS error, mean output power, peak-to-average ratio and average drain efficiency of the envelope played.

    The ideal envelope (peak 1) is scaled to the model's full-code amplitude.
    Drain power is output power over the code's drain efficiency, and code 0,
    which has no efficiency, counts in neither sum of the average efficiency.
    """
    codes, ideal, amplitudes = (numpy.asarray(values) for values in (codes, ideal, amplitudes))
    if not codes.shape == ideal.shape == amplitudes.shape:
        raise OfdmError("codes, ideal envelope and amplitudes differ in length")
    full = amplitudes[codes == measure.FULL_CODE]
    if not full.size:
        raise OfdmError(f"no sample played code {measure.FULL_CODE}, so the full-code amplitude is unknown")
    if numpy.ptp(full) > 1e-9 * max(abs(full[0]), 1e-12):
        raise OfdmError(f"code {measure.FULL_CODE} gave amplitudes from {full.min()} to {full.max()} V")
    target = ideal * full[0]
    target_rms = math.sqrt(numpy.mean(target ** 2))
    if not target_rms > 0:
        raise OfdmError("the ideal envelope has no power")
    power = measure.power_watts(amplitudes)
    active = codes > 0
    efficiency = measure.efficiency_at_code(codes[active], points) / 100
    drain = numpy.sum(power[active] / efficiency)
    if not drain > 0:
        raise OfdmError("the envelope draws no drain power")
    return {
        "rms_error_pct": 100 * math.sqrt(numpy.mean((amplitudes - target) ** 2)) / target_rms,
        "pout_avg_dbm": measure.dbm(numpy.mean(power)),
        "papr_db": papr_db(codes),
        "de_avg_pct": 100 * numpy.sum(power[active]) / drain,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    steps = parser.add_subparsers(dest="step", required=True)
    make = steps.add_parser("envelope", help="write the codes and the ideal envelope")
    make.add_argument("folder")
    score = steps.add_parser("score", help="score what the bench played")
    score.add_argument("folder")
    score.add_argument("--pa", required=True, help="pa bench's command.log at tt")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)

    try:
        if arguments.step == "envelope":
            codes, magnitude = write_envelope(folder)
            print(f"samples = {codes.size}")
            print(f"sample_rate_msps = {SAMPLE_RATE / 1e6:g}")
            print(f"papr_envelope_db = {papr_db(magnitude):.2f}")
            print(f"papr_codes_db = {papr_db(codes):.2f}")
            return 0
        codes = read_codes_hex(folder / CODES_FILE)
        ideal = read_column(folder / ENVELOPE_FILE)
        amplitudes = read_played(folder / PLAYED_FILE, codes)
        points = measure.efficiency_points(measure.read_figures(arguments.pa), arguments.pa)
        figures = scores(codes, ideal, amplitudes, points)
    except measure.DatasheetError as error:
        print(f"ofdm: {error}", file=sys.stderr)
        return 1
    lines = [f"{name} = {value:.2f}" for name, value in figures.items()]
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
