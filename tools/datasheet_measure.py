"""Figures for the datasheet and the OFDM use case, read from a sign-off run's folder.

Only numpy here, so that CI's Python can test it without matplotlib.
"""

import datetime
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure as bench_measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
FULL_CODE = 126
LOAD_OHM = 50.0
MODEL_SAMPLES = 8
TRIM_SAMPLES = 3
TRIM_CODES = list(range(8))
PA_CODES = [126, 89, 63, 32]
PA_TYPICAL_CODES = [16]

# Loaded Q of the array into Ropt 20 ohm at the carrier, 63 Cu of 15 fF
CARRIER_HZ = 2.4e9
ROPT_OHM = 20.0
ARRAY_FARAD = 63 * 15e-15
ARRAY_Q = 1 / (2 * math.pi * CARRIER_HZ * ROPT_OHM * ARRAY_FARAD)

# Transistor drain-efficiency points, code and figure
EFFICIENCY_POINTS = {63: "de_63_pct", 89: "de_89_pct", 126: "de_pct"}


class DatasheetError(Exception):
    pass


# Numbers and bench logs

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text} is not finite")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing")
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")


def read_figures(path):
    """Every 'name = number' line of a bench log, which may hold nothing else."""
    figures = {}
    for index, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise DatasheetError(f"{path}:{index}: not a 'name = number' line: {line.strip()[:60]}")
        name, text = match.groups()
        value = number(text, f"{path}:{index}")
        if name in figures and figures[name] != value:
            raise DatasheetError(f"{path}:{index}: {name} printed twice with different values")
        figures[name] = value
    if not figures:
        raise DatasheetError(f"{path} holds no figure")
    return figures


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{source} lacks {', '.join(missing)}")
    return {name: figures[name] for name in names}


def pa_names(corner):
    codes = PA_CODES + (PA_TYPICAL_CODES if corner == "tt" else [])
    names = trim_names() + ["pout_dbm", "ptotal_mw", *EFFICIENCY_POINTS.values()]
    names += [f"amplitude_{code}_mv" for code in codes] + [f"phase_{code}_deg" for code in codes]
    names += [f"inl_{code}_lsb" for code in codes if code != FULL_CODE]
    return names


def trim_names():
    return [f"p_trim{trim}_dbm" for trim in TRIM_CODES] + ["picked_trim", "best_trim"]


def pa_codes(figures):
    """Codes the pa bench printed an amplitude for, lowest first."""
    codes = []
    for name in figures:
        match = re.fullmatch(r"amplitude_(\d+)_mv", name)
        if match:
            codes.append(int(match.group(1)))
    return sorted(codes)


def read_codes(path):
    """A model's codes.txt: codes 0 to 126 in order, each with amplitude in volts and phase in degrees."""
    amplitudes, phases = [], []
    for index, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        where = f"{path}:{index}"
        fields = line.split()
        if len(fields) != 3:
            raise DatasheetError(f"{where}: {len(fields)} fields where code, amplitude and phase belong")
        code = number(fields[0], where)
        if code != len(amplitudes):
            raise DatasheetError(f"{where}: code {fields[0]} where code {len(amplitudes)} belongs")
        amplitude = number(fields[1], where)
        if amplitude < 0:
            raise DatasheetError(f"{where}: amplitude {fields[1]} is negative")
        amplitudes.append(amplitude)
        phases.append(number(fields[2], where))
    if len(amplitudes) != FULL_CODE + 1:
        raise DatasheetError(f"{path}: {len(amplitudes)} codes where 0 to {FULL_CODE} belong")
    return numpy.array(amplitudes), numpy.array(phases)


# Measurements

def power_watts(amplitude_volts):
    return numpy.asarray(amplitude_volts, dtype=float) ** 2 / (2 * LOAD_OHM)


def dbm(watts):
    if not watts > 0:
        raise DatasheetError(f"power {watts} W has no dBm value")
    return 10 * math.log10(watts / 1e-3)


def power_dbm(amplitude_volts):
    return dbm(float(power_watts(amplitude_volts)))


def endpoint_inl(amplitudes):
    """INL of every code against the line through code 0 and full code, in LSB of that line."""
    amplitudes = numpy.asarray(amplitudes, dtype=float)
    if amplitudes.shape != (FULL_CODE + 1,):
        raise DatasheetError(f"endpoint INL needs codes 0 to {FULL_CODE}, got {amplitudes.size}")
    try:
        return numpy.array(bench_measure.endpoint_inl(list(amplitudes)))
    except bench_measure.MeasureError as error:
        raise DatasheetError(f"endpoint INL: {error}")


def worst(values):
    """The value of largest magnitude, with its sign. The first wins a tie."""
    values = list(values)
    if not values:
        raise DatasheetError("no value to take the worst of")
    return max(values, key=abs)


def backoff_db(amplitude, full_amplitude):
    if not (amplitude > 0 and full_amplitude > 0):
        raise DatasheetError("back-off needs positive amplitudes")
    return 20 * math.log10(full_amplitude / amplitude)


def phase_against(phases, reference):
    """Phases less a reference, wrapped to within half a turn of it."""
    return (numpy.asarray(phases, dtype=float) - reference + 180) % 360 - 180


def efficiency_points(figures, source):
    values = require(figures, list(EFFICIENCY_POINTS.values()), source)
    points = {code: values[name] for code, name in EFFICIENCY_POINTS.items()}
    if not all(0 < value <= 100 for value in points.values()):
        raise DatasheetError(f"{source}: a drain efficiency outside 0 to 100%")
    return points


def efficiency_at_code(codes, points):
    """Drain efficiency in percent at each code, from transistor points at codes 63, 89 and 126.

    From code 63 up it is linear in code between the points. Below code 63 it
    is the ideal class-D switched-capacitor shape for a fraction x = code / 63
    of the array on VDD, 4xQ / (4xQ + pi (1 - x)) with the array's loaded Q,
    scaled to meet the code-63 point. Code 0 has none.
    """
    if sorted(points) != sorted(EFFICIENCY_POINTS):
        raise DatasheetError(f"efficiency points at codes {sorted(points)} where {sorted(EFFICIENCY_POINTS)} belong")
    codes = numpy.asarray(codes, dtype=float)
    if numpy.any((codes < 0) | (codes > FULL_CODE)):
        raise DatasheetError(f"a code outside 0 to {FULL_CODE}")
    known = sorted(points)
    upper = numpy.interp(codes, known, [points[code] for code in known])
    fraction = codes / 63
    with numpy.errstate(invalid="ignore", divide="ignore"):
        shape = 4 * fraction * ARRAY_Q / (4 * fraction * ARRAY_Q + math.pi * (1 - fraction))
    lower = points[63] * numpy.where(codes > 0, shape, 0.0)
    return numpy.where(codes >= 63, upper, lower)


# The run

def run_date(folder):
    """When the sign-off run in folder ended: its report's date, or the report's time."""
    report = Path(folder) / "report.json"
    try:
        content = json.loads(read_text(report))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report} is not JSON: {error}")
    if not isinstance(content, dict) or "verdict" not in content:
        raise DatasheetError(f"{report} has no verdict, so it is not a sign-off report")
    for key in ("date", "ended", "finished", "time"):
        if isinstance(content.get(key), str) and content[key].strip():
            return content[key].strip()
    moment = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def commit(root):
    try:
        result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DatasheetError(f"git rev-parse could not run: {error}")
    if result.returncode or not result.stdout.strip():
        raise DatasheetError(f"git rev-parse failed in {root}: {result.stderr.strip()}")
    return result.stdout.strip()


def caption(commit_name, date, source):
    return f"Commit {commit_name}, sign-off run of {date}.\n{source}."
