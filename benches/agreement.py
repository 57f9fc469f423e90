"""Agreement bench: the model against the whole circuit on transistors at full code and at code 63."""

import math
import os
import sys

import characterise
import measure
import model
import pa
import simulator

CODES = (126, 63)


def main():
    corner = pa.Corner(os.environ)
    start = simulator.cpu_seconds()
    log = os.path.join(corner.folder, "ngspice.log")

    # model, from its own characterisation
    paths, predicted = model.predict(corner, log)

    # whole circuit at the model's trim code
    with simulator.Simulator(log) as session:
        session.command("remcirc")
        bench = pa.Bench(corner, session)
        runs = {code: bench.code_run(code, characterise.TRIM) for code in CODES}

    figures = []
    for code in CODES:
        error = 20 * math.log10(predicted[code][0] / runs[code].amplitude)
        name = "error_db" if code == pa.FULL_CODE else f"error_{code}_db"
        figures += [f"{name} = {abs(error):.3f}",
                    f"model_{code}_mv = {predicted[code][0] * 1e3:.2f}",
                    f"transistors_{code}_mv = {runs[code].amplitude * 1e3:.2f}",
                    f"phase_error_{code}_deg = {measure.phase_spread([predicted[code][1], runs[code].phase]):.2f}"]
    figures.append(f"trim = {characterise.TRIM}")
    figures.append(f"carrier_cycles = {paths.cycles + bench.cycles:.1f}")
    figures.append(f"cpu_seconds = {simulator.cpu_seconds() - start:.1f}")
    print("\n".join(figures))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, simulator.SimulatorError) as error:
        sys.exit(f"agreement: {error}")
