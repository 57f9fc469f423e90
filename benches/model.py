"""Model bench: path parameters from the array on transistors, then the model over every code."""

import os
import subprocess
import sys

import characterise
import measure
import pa
import simulator

ROOT = os.getcwd()
SOURCES = ["rtl/lynsa_decoder.sv", "model/lynsa_model.sv", "tb/lynsa_model_sweep_tb.sv"]
FULL_CODE = 126
AMPM_FROM = 16


def sweep(folder, parameters):
    """The model's amplitude and phase at codes 0 to 126, through the decoder, in Icarus."""
    image = os.path.join(folder, "model_sweep.vvp")
    table = os.path.join(folder, "codes.txt")
    if os.path.exists(table):
        os.remove(table)
    steps = [["iverilog", "-g2012", "-Wall", "-s", "lynsa_model_sweep_tb", "-o", image]
             + [os.path.join(ROOT, source) for source in SOURCES],
             ["vvp", "-n", image, f"+model_parameters={parameters}", f"+model_table={table}"]]
    with open(os.path.join(folder, "sweep.log"), "w") as log:
        for step in steps:
            try:
                result = subprocess.run(step, stdout=log, stderr=subprocess.STDOUT, timeout=300)
            except (OSError, subprocess.TimeoutExpired) as error:
                raise measure.MeasureError(f"'{step[0]}' did not run: {error}")
            if result.returncode != 0:
                raise measure.MeasureError(f"'{' '.join(step)}' failed, see {log.name}")
    return read_codes(table)


def read_codes(path):
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}")
    try:
        codes = {int(row[0]): (float(row[1]), float(row[2])) for row in rows if len(row) == 3}
    except ValueError:
        raise measure.MeasureError(f"{path} has a line that is not a code, an amplitude and a phase")
    if len(codes) != len(rows) or sorted(codes) != list(range(FULL_CODE + 1)):
        raise measure.MeasureError(f"{path} does not hold codes 0 to {FULL_CODE} once each")
    return codes


def model_figures(codes):
    amplitudes = [codes[code][0] for code in range(FULL_CODE + 1)]
    inl = measure.endpoint_inl(amplitudes)
    worst = max(range(len(inl)), key=lambda code: abs(inl[code]))
    phases = [codes[code][1] for code in range(AMPM_FROM, FULL_CODE + 1)]
    return [f"inl_lsb = {abs(inl[worst]):.3f}",
            f"inl_worst_code = {worst}",
            f"falls = {measure.falls(amplitudes)}",
            f"amplitude_full_mv = {amplitudes[FULL_CODE] * 1e3:.2f}",
            f"amplitude_63_mv = {amplitudes[63] * 1e3:.2f}",
            f"ampm_deg = {measure.phase_spread(phases):.2f}"]


def path_figures(paths):
    figures = []
    for path in characterise.PATHS:
        for index, (_, plate) in enumerate(paths.points[path]):
            figures.append(f"{path}_plate_{index}_mv = {abs(plate) * 1e3:.2f}")
    figures.append(f"plate_spread_pct = {paths.spread * 100:.2f}")
    figures.append(f"top_parasitic_ff = {paths.top_capacitance * 1e15:.2f}")
    figures.append(f"cu_mean_ff = {sum(cell.capacitance for cell in paths.cells) / len(paths.cells) * 1e15:.3f}")
    figures.append(f"carrier_cycles = {paths.cycles:.1f}")
    return figures


def predict(corner, log):
    """Characterise the array, write the model's parameters and run the model over every code."""
    paths = characterise.characterise(corner, log)
    parameters = os.path.join(corner.folder, "parameters.txt")
    with open(parameters, "w") as handle:
        handle.write(paths.parameters())
    return paths, sweep(corner.folder, parameters)


def main():
    corner = pa.Corner(os.environ)
    start = simulator.cpu_seconds()
    paths, codes = predict(corner, os.path.join(corner.folder, "ngspice.log"))
    figures = path_figures(paths) + model_figures(codes)
    figures.append(f"cpu_seconds = {simulator.cpu_seconds() - start:.1f}")
    print("\n".join(figures))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, simulator.SimulatorError) as error:
        sys.exit(f"model: {error}")
