#!/usr/bin/env python3
"""Datasheet plots in doc/datasheet/ from a sign-off run's folder (`make datasheet`)."""

import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet_measure as measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WIDTH_INCHES, HEIGHT_INCHES, DPI = 8, 5, 100
LARGEST_BYTES = 100_000
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ss_hot": "#d62728", "ff_hot": "#9467bd"}
TRANSISTORS = "transistors (schematic blocks, extracted core), pa bench"
ONLY_TRANSISTORS = "Transistors (schematic blocks, extracted core), pa bench"
MODEL_AND_TRANSISTORS = f"Curves from the model, points from {TRANSISTORS}"
CODES = numpy.arange(measure.FULL_CODE + 1)


class Run:
    """The figures of one sign-off run that the plots need, each read on first use."""

    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise measure.DatasheetError(f"no sign-off folder {self.folder}")
        self.date = measure.run_date(self.folder)
        self.commit = measure.commit(ROOT)
        self._pa = {}
        self._model = {}

    def pa(self, name):
        if name not in self._pa:
            corner = name.split("_sample_")[0]
            path = self.folder / "spec" / "pa" / name / "command.log"
            figures = measure.read_figures(path)
            needed = measure.trim_names() if "_sample_" in name else measure.pa_names(corner)
            measure.require(figures, needed, path)
            self._pa[name] = figures
        return self._pa[name]

    def model(self, name):
        if name not in self._model:
            folder = self.folder / "spec" / "model" / name
            if not (folder / "parameters.txt").is_file():
                raise measure.DatasheetError(f"{folder / 'parameters.txt'} is missing")
            self._model[name] = measure.read_codes(folder / "codes.txt")
        return self._model[name]

    def caption(self, source):
        return measure.caption(self.commit, self.date, source)


# Figure frame

def figure(columns=1, rows=1, **options):
    return pyplot.subplots(rows, columns, figsize=(WIDTH_INCHES, HEIGHT_INCHES), dpi=DPI, **options)


def image(plot, caption):
    plot.text(0.01, 0.01, caption, fontsize=7, color="#444444", ha="left", va="bottom", linespacing=1.4)
    plot.tight_layout(rect=(0, 0.06, 1, 1))
    buffer = io.BytesIO()
    plot.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(plot)

    # Recompress
    buffer.seek(0)
    picture = Image.open(buffer)
    picture.load()
    data = io.BytesIO()
    picture.save(data, format="PNG", optimize=True)

    # A palette of 64 colours keeps a busy plot under the limit, with no visible loss on lines.
    if data.tell() > LARGEST_BYTES:
        data = io.BytesIO()
        picture.convert("RGB").quantize(colors=64).save(data, format="PNG", optimize=True)
    if data.tell() > LARGEST_BYTES:
        raise measure.DatasheetError(f"a plot takes {data.tell()} bytes, over {LARGEST_BYTES}")
    return data.getvalue(), picture.size


def corner_legend(axes, points=False, **options):
    if points:
        axes.plot([], [], "o", color="black", markersize=5, markerfacecolor="none", label="pa bench")
    axes.legend(fontsize=8, frameon=False, **options)


# Plots

def power_and_efficiency(run):
    plot, (power_axes, efficiency_axes) = figure(2)
    for corner in measure.CORNERS:
        colour = COLOURS[corner]
        figures = run.pa(corner)
        amplitudes, _ = run.model(corner)
        with numpy.errstate(divide="ignore"):
            model_dbm = 10 * numpy.log10(measure.power_watts(amplitudes[1:]) / 1e-3)
        power_axes.plot(CODES[1:], model_dbm, color=colour, linewidth=1.2, label=f"{corner} model")
        codes = measure.pa_codes(figures)
        power_axes.plot(codes, [measure.power_dbm(figures[f"amplitude_{code}_mv"] / 1e3) for code in codes],
                        "o", color=colour, markersize=5, markerfacecolor="none")

        points = measure.efficiency_points(figures, f"pa bench at {corner}")
        efficiency_axes.plot(CODES[1:], measure.efficiency_at_code(CODES[1:], points),
                             "--", color=colour, linewidth=0.9)
        efficiency_axes.plot(sorted(points), [points[code] for code in sorted(points)], "o",
                             color=colour, markersize=5, markerfacecolor="none", label=corner)
    power_axes.set(xlabel="code", ylabel="output power into 50 ohm (dBm)", xlim=(0, 127))
    power_axes.set_title("Output power", fontsize=10)
    power_axes.grid(alpha=0.3)
    corner_legend(power_axes, points=True, loc="lower right")
    efficiency_axes.set(xlabel="code", ylabel="drain efficiency (%)", xlim=(0, 127), ylim=(0, None))
    efficiency_axes.set_title("Drain efficiency", fontsize=10)
    efficiency_axes.grid(alpha=0.3)
    efficiency_axes.plot([], [], "--", color="black", linewidth=0.9, label="interpolation rule")
    corner_legend(efficiency_axes, loc="lower right")
    return image(plot, run.caption(f"{MODEL_AND_TRANSISTORS}. Dashed efficiency is the interpolation rule, not simulated"))


def efficiency_backoff(run):
    plot, axes = figure()
    for corner in measure.CORNERS:
        figures = run.pa(corner)
        points = measure.efficiency_points(figures, f"pa bench at {corner}")
        full = figures["amplitude_126_mv"]
        codes = sorted(points, reverse=True)
        backoff = [measure.backoff_db(figures[f"amplitude_{code}_mv"], full) for code in codes]
        axes.plot(backoff, [points[code] for code in codes], "o-", color=COLOURS[corner], label=corner)
        if corner == "tt":
            for code, x, y in zip(codes, backoff, [points[code] for code in codes]):
                axes.annotate(f"code {code}", (x, y), textcoords="offset points", xytext=(4, 6), fontsize=8)
    axes.set(xlabel="back-off from full code (dB)", ylabel="drain efficiency (%)", ylim=(0, None))
    axes.set_title("Drain efficiency against back-off", fontsize=10)
    axes.grid(alpha=0.3)
    corner_legend(axes, loc="lower left")
    return image(plot, run.caption(f"Points from {TRANSISTORS}"))


def amam_ampm(run):
    plot, (amplitude_axes, phase_axes) = figure(2)
    for corner in measure.CORNERS:
        colour = COLOURS[corner]
        figures = run.pa(corner)
        amplitudes, phases = run.model(corner)
        amplitude_axes.plot(CODES, amplitudes * 1e3, color=colour, linewidth=1.2, label=f"{corner} model")
        phase_axes.plot(CODES[1:], measure.phase_against(phases[1:], phases[-1]), color=colour, linewidth=1.2,
                        label=f"{corner} model")
        codes = measure.pa_codes(figures)
        amplitude_axes.plot(codes, [figures[f"amplitude_{code}_mv"] for code in codes], "o", color=colour,
                            markersize=5, markerfacecolor="none")
        transistor_phases = [figures[f"phase_{code}_deg"] for code in codes]
        phase_axes.plot(codes, measure.phase_against(transistor_phases, figures["phase_126_deg"]), "o",
                        color=colour, markersize=5, markerfacecolor="none")
    amplitude_axes.set(xlabel="code", ylabel="output amplitude (mV peak)", xlim=(0, 127), ylim=(0, None))
    amplitude_axes.set_title("AM-AM", fontsize=10)
    amplitude_axes.grid(alpha=0.3)
    corner_legend(amplitude_axes, points=True, loc="upper left")
    phase_axes.set(xlabel="code", ylabel="phase against code 126 (deg)", xlim=(0, 127))
    phase_axes.set_title("AM-PM", fontsize=10)
    phase_axes.grid(alpha=0.3)
    corner_legend(phase_axes, loc="lower right")
    return image(plot, run.caption(MODEL_AND_TRANSISTORS))


def inl(run):
    plot, grid = figure(2, 2, sharex=True, sharey=True)
    for axes, corner in zip(grid.flat, measure.CORNERS):
        colour = COLOURS[corner]
        for sample in range(1, measure.MODEL_SAMPLES + 1):
            amplitudes, _ = run.model(f"{corner}_sample_{sample}")
            axes.plot(CODES, measure.endpoint_inl(amplitudes), color=colour, linewidth=0.6, alpha=0.45,
                      label="8 mismatch samples" if sample == 1 else None)
        amplitudes, _ = run.model(corner)
        nominal = measure.endpoint_inl(amplitudes)
        axes.plot(CODES, nominal, color="black", linewidth=1.2, label="nominal")
        for limit in (-1, 1):
            axes.axhline(limit, color="#888888", linewidth=0.8, linestyle=":")
        axes.set_title(f"{corner}, nominal worst {measure.worst(nominal):+.2f} LSB", fontsize=9)
        axes.grid(alpha=0.3)
    for axes in grid[1]:
        axes.set_xlabel("code")
    for axes in grid[:, 0]:
        axes.set_ylabel("endpoint INL (LSB)")
    corner_legend(grid[0, 0], loc="upper left")
    return image(plot, run.caption("Model, endpoint-fit amplitude INL, dotted lines at the 1 LSB limit"))


def trim(run):
    plot, axes = figure()
    for corner in measure.CORNERS:
        colour = COLOURS[corner]
        names = [corner] + ([f"tt_sample_{sample}" for sample in range(1, measure.TRIM_SAMPLES + 1)]
                            if corner == "tt" else [])
        for name in names:
            figures = run.pa(name)
            power = [figures[f"p_trim{code}_dbm"] for code in measure.TRIM_CODES]
            nominal = name == corner
            axes.plot(measure.TRIM_CODES, power, "-" if nominal else ":", color=colour,
                      linewidth=1.4 if nominal else 0.8, label=corner if nominal else None)
            for key, marker in (("best_trim", "*"), ("picked_trim", "o")):
                code = figures[key]
                if code not in measure.TRIM_CODES:
                    raise measure.DatasheetError(f"pa bench at {name}: {key} {code} is not a trim code")
                axes.plot(code, power[int(code)], marker, color=colour, markersize=10 if marker == "*" else 7,
                          markerfacecolor="none" if marker == "o" else colour)
    axes.plot([], [], "*", color="black", label="best trim")
    axes.plot([], [], "o", color="black", markerfacecolor="none", label="trim picked by the detector")
    axes.plot([], [], ":", color=COLOURS["tt"], label="tt mismatch samples")
    axes.set(xlabel="trim code", ylabel="full-code output power (dBm)", xticks=measure.TRIM_CODES)
    axes.set_title("Output power over the tuning bank's codes", fontsize=10)
    axes.grid(alpha=0.3)
    corner_legend(axes, loc="lower left", ncol=2)
    return image(plot, run.caption(ONLY_TRANSISTORS))


PLOTS = {
    "power_efficiency": power_and_efficiency,
    "efficiency_backoff": efficiency_backoff,
    "amam_ampm": amam_ampm,
    "inl": inl,
    "trim": trim,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "lynsa"), help="sign-off run's folder")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet"))
    parser.add_argument("--only", nargs="+", choices=list(PLOTS), help="these plots alone")
    arguments = parser.parse_args()

    # Draw every plot before writing any, so that a failure leaves the old set whole.
    try:
        run = Run(arguments.run)
        images = {name: PLOTS[name](run) for name in arguments.only or PLOTS}
    except measure.DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, (data, (width, height)) in images.items():
        path = out / f"{name}.png"
        path.write_bytes(data)
        print(f"{path}: {width} x {height} pixels, {len(data) / 1000:.0f} kB")
    print(f"from {run.folder}, commit {run.commit}, sign-off run of {run.date}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
