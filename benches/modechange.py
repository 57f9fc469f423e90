"""Runt pulses and VDD2-to-VDD charge of one unit across its EN and HI changes."""

import os
import sys

import numpy

COLUMNS = ["time", "vdd", "vdd2", "vdrv", "enable_source", "high_source", "xcore.p[0]", "gn", "gp", "gv",
           "vvdd#branch", "vvdd2#branch"]
SETTLE_S = 0.8e-9


class MeasureError(Exception):
    pass


def load(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            names = [name.strip("\"") for name in handle.readline().split()]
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


def pull_ups(gp, gv, vdd2, vdrv):
    """Where each pull-up conducts: the pfet a threshold below VDD2, the nfet a threshold above ground."""
    return gp < 0.75 * vdd2, gv > 0.25 * vdrv


def runts(time, plate, gp, gv, vdd, vdd2, vdrv, start=0.0):
    """Plate pulses that stop between 10% and 90% of the rail they aim at or that use both pull-ups,
    and any stretch with both pull-ups on outside a pulse."""
    high_on, mid_on = pull_ups(gp, gv, vdd2, vdrv)
    pulse = plate > 0.1 * vdd
    count = 0
    for first, last in intervals(pulse):
        if time[first] < start or last == len(time) - 1:
            continue
        high, mid = high_on[first:last + 1].any(), mid_on[first:last + 1].any()
        aim = vdd2 if high and not mid else vdd
        if (high and mid) or 0.1 * aim < plate[first:last + 1].max() < 0.9 * aim:
            count += 1
    for first, last in intervals(high_on & mid_on):
        if time[first] >= start and not pulse[first:last + 1].any():
            count += 1
    return count


def shoot_charge(time, delivered_vdd2, absorbed_vdd, changes):
    """Largest charge, over the windows between changes, that leaves VDD2 while VDD takes charge in."""
    overlap = numpy.clip(numpy.minimum(delivered_vdd2, absorbed_vdd), 0, None)
    cumulative = numpy.concatenate(([0.0], numpy.cumsum((overlap[1:] + overlap[:-1]) / 2 * numpy.diff(time))))
    bounds = list(changes) + [time[-1]]
    worst = 0.0
    for begin, end in zip(bounds[:-1], bounds[1:]):
        worst = max(worst, numpy.interp(end, time, cumulative) - numpy.interp(begin, time, cumulative))
    return worst


def measure(columns):
    time = columns["time"]
    vdd, vdd2, vdrv = (float(numpy.median(columns[name])) for name in ("vdd", "vdd2", "vdrv"))
    changes = numpy.sort(numpy.concatenate([crossings(time, columns[name], vdrv / 2)
                                            for name in ("enable_source", "high_source")]))
    if len(changes) < 12:
        raise MeasureError(f"expected 12 or more EN and HI changes, found {len(changes)}")
    count = runts(time, columns["xcore.p[0]"], columns["gp"], columns["gv"], vdd, vdd2, vdrv, SETTLE_S)
    charge = shoot_charge(time, -columns["vvdd2#branch"], columns["vvdd#branch"], changes)
    return {"runts": count, "shoot_fc": charge * 1e15, "changes": len(changes)}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = measure(load(os.path.join(folder, "modechange.txt")))
    except MeasureError as error:
        print(f"modechange: {error}", file=sys.stderr)
        return 1
    print(f"runts = {result['runts']}")
    print(f"shoot_fc = {result['shoot_fc']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
