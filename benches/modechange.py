"""Runt plate pulses and VDD2-to-VDD charge of one unit across its EN and HI changes."""

import os
import sys

import numpy

COLUMNS = ["time", "vdd", "vdd2", "vdrv", "enable_source", "high_source", "xcore.p[0]", "gn", "gp", "gv",
           "vvdd#branch", "vvdd2#branch"]
CHANGES = 12
PERIOD_S = 1 / 2.4e9

# EN reaches the unit through its buffer and is taken at the next falling clock edge,
# so a disabled unit may still fire this long after EN falls.
IDLE_LATENCY_S = 2 * PERIOD_S
# Pulses before this are the power-up, not a mode change (four carrier cycles).
SETTLE_S = 1.7e-9

# A pull-up counts as on once its gate is this far past its off level. The runt count takes a
# full threshold; the charge takes a looser margin so that weak overlap is not missed.
RUNT_MARGIN_V = 0.45
CHARGE_MARGIN_V = 0.3


class MeasureError(Exception):
    pass


def load(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            names = [name.strip('"') for name in handle.readline().split()]
            rows = numpy.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if rows.shape[0] < 100 or rows.shape[1] != len(names) or not numpy.all(numpy.isfinite(rows)):
        raise MeasureError(f"{path} is short or garbled")
    if numpy.any(numpy.diff(rows[:, names.index("time")]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return {name: rows[:, index] for index, name in enumerate(names)}


def intervals(flags):
    """(first, last) index pairs of each run of True."""
    edges = numpy.diff(numpy.concatenate(([0], flags.astype(int), [0])))
    return list(zip(numpy.where(edges == 1)[0], numpy.where(edges == -1)[0] - 1))


def crossings(time, values, level):
    """Times where values cross level, either way."""
    above = values > level
    index = numpy.where(above[1:] != above[:-1])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pull_ups(gp, gv, vdd2, margin):
    """Where each pull-up conducts: the pfet gate below VDD2, the nfet gate above ground, by margin."""
    return gp < vdd2 - margin, gv > margin


def pulses(time, plate, vdd, start):
    """Finished plate pulses above 10% of VDD that begin after start, as (first, last) indices."""
    return [(first, last) for first, last in intervals(plate > 0.1 * vdd)
            if time[first] >= start and last < len(time) - 1]


def runts(time, plate, gp, gv, vdd, vdd2, start=0.0):
    """Pulses that stop between 10% and 90% of the rail they aim at or that use both pull-ups,
    and any stretch with both pull-ups on outside a pulse."""
    high_on, mid_on = pull_ups(gp, gv, vdd2, RUNT_MARGIN_V)
    count = 0
    for first, last in pulses(time, plate, vdd, start):
        high, mid = high_on[first:last + 1].any(), mid_on[first:last + 1].any()
        aim = vdd2 if high and not mid else vdd
        if (high and mid) or 0.1 * aim < plate[first:last + 1].max() < 0.9 * aim:
            count += 1
    inside = plate > 0.1 * vdd
    for first, last in intervals(high_on & mid_on):
        if time[first] >= start and not inside[first:last + 1].any():
            count += 1
    return count


def idle_pulses(time, plate, enable, vdd, vdrv):
    """Plate pulses that start while EN has been low for longer than the capture latency."""
    count = 0
    for first, last in intervals(enable < vdrv / 2):
        begin, end = time[first] + IDLE_LATENCY_S, time[last]
        count += sum(1 for start, _ in pulses(time, plate, vdd, begin) if time[start] <= end)
    return count


def shoot_charge(time, plate, gp, gv, delivered_vdd2, absorbed_vdd, vdd, vdd2, changes):
    """Largest charge, over the windows between changes, carried from VDD2 into VDD.

    While both pull-ups conduct it is the current that leaves VDD2 and enters VDD at once. In a pulse
    that used both pull-ups one after the other it is what VDD takes in while its pull-up conducts.
    Elsewhere the same currents only carry the plate's coupling to the off devices, which is normal
    switching and not counted."""
    high_on, mid_on = pull_ups(gp, gv, vdd2, CHARGE_MARGIN_V)
    both = high_on & mid_on
    mixed = numpy.zeros_like(both)
    for first, last in pulses(time, plate, vdd, time[0]):
        if high_on[first:last + 1].any() and mid_on[first:last + 1].any():
            mixed[first:last + 1] = True
    taken = numpy.clip(absorbed_vdd, 0, None)
    current = numpy.where(both, numpy.minimum(numpy.clip(delivered_vdd2, 0, None), taken), 0.0)
    current += numpy.where(mixed & mid_on & ~both, taken, 0.0)
    cumulative = numpy.concatenate(([0.0], numpy.cumsum((current[1:] + current[:-1]) / 2 * numpy.diff(time))))
    bounds = list(changes) + [time[-1]]
    return max(numpy.interp(end, time, cumulative) - numpy.interp(begin, time, cumulative)
               for begin, end in zip(bounds[:-1], bounds[1:]))


def measure(columns):
    time = columns["time"]
    vdd, vdd2, vdrv = (float(numpy.median(columns[name])) for name in ("vdd", "vdd2", "vdrv"))
    changes = numpy.unique(numpy.concatenate([crossings(time, columns[name], vdrv / 2)
                                              for name in ("enable_source", "high_source")]))
    if len(changes) < CHANGES:
        raise MeasureError(f"expected {CHANGES} EN and HI changes, found {len(changes)}")
    plate, gp, gv = columns["xcore.p[0]"], columns["gp"], columns["gv"]
    count = runts(time, plate, gp, gv, vdd, vdd2, SETTLE_S)
    charge = shoot_charge(time, plate, gp, gv, -columns["vvdd2#branch"], columns["vvdd#branch"],
                          vdd, vdd2, changes)
    idle = idle_pulses(time, plate, columns["enable_source"], vdd, vdrv)
    return {"runts": count, "shoot_fc": charge * 1e15, "idle_pulses": idle}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = measure(load(os.path.join(folder, "modechange.txt")))
    except MeasureError as error:
        print(f"modechange: {error}", file=sys.stderr)
        return 1
    print(f"runts = {result['runts']}")
    print(f"shoot_fc = {result['shoot_fc']:.4g}")
    print(f"idle_pulses = {result['idle_pulses']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
