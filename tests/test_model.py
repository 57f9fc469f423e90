"""Tests of the array model through its sweep bench, in Icarus and in Verilator."""

import cmath
import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
IDEAL = os.path.join(CASES, "model_ideal.params")
TYPICAL = os.path.join(CASES, "model_typical.params")

FULL_SCALE = 126
ARRAY_CU = 63
UNIT_CELLS = [1, 2] + [4] * 15
PATHS = ("idle", "vdd_lower", "vdd_upper", "vdd2")
SIMULATORS = ("icarus", "verilator")

# The ideal file is the case in which the amplitude is exactly proportional to
# the code. Every driven plate gives its square wave's fundamental (gain 1,
# phase 0) at any TOP amplitude, idle plates stay at ground, the 63 cells are
# 15 fF each, as the core's unit capacitor, and TOP has no capacitance of its own. The load is an
# output network like lynsa_load, Ls 6.1 nH, Q 15, Cm 0.16 pF and 50 ohm, with a
# lossless bank of 1.68 pF, so that OUT holds 1.84 pF.
IDEAL_SCALARS = {
    "frequency": 2.4e9, "vdd": 0.9, "vdd2": 1.8, "top_capacitance": 0.0,
    "series_inductance": 6.1e-9, "quality": 15.0, "match_capacitance": 1.6e-13,
    "load_resistance": 50.0, "bank_conductance": 0.0,
    "bank_susceptance": 2 * math.pi * 2.4e9 * 1.68e-12,
}
IDEAL_POINTS = {"idle": [(0.0, 0.0, 0.0), (1.0, 0.0, 0.0)],
                "vdd_lower": [(0.0, 1.0, 0.0), (1.0, 1.0, 0.0)],
                "vdd_upper": [(0.0, 1.0, 0.0), (1.0, 1.0, 0.0)],
                "vdd2": [(0.0, 1.0, 0.0), (1.0, 1.0, 0.0)]}

# The typical file holds example figures, not a measurement, chosen so that
# every term of the equations counts: plates that sag and turn with their share
# of the array, an idle plate that follows, and points to extrapolate beyond. Its cells are 15.1 fF, moved by -0.2% to
# +0.2% in steps of 0.05% in the fixed pattern of typical_capacitance.
TYPICAL_SCALARS = {
    "frequency": 2.4e9, "vdd": 0.9, "vdd2": 1.8, "top_capacitance": 4.4e-14,
    "series_inductance": 6.1e-9, "quality": 15.0, "match_capacitance": 1.6e-13,
    "load_resistance": 50.0, "bank_conductance": 1.0e-4, "bank_susceptance": 2.5e-2,
}
TYPICAL_POINTS = {"idle": [(0.0, 0.0, 175.0), (0.13, 0.03, 175.0), (0.44, 0.08, 184.0), (0.95, 0.14, 197.0)],
                  "vdd_lower": [(0.13, 0.86, 28.0), (0.44, 0.77, 42.0), (0.82, 0.68, 59.0), (0.95, 0.66, 65.0)],
                  "vdd_upper": [(0.0, 0.66, 65.0), (0.13, 0.655, 70.0), (0.51, 0.66, 83.0)],
                  "vdd2": [(0.13, 0.74, 49.0), (0.51, 0.70, 60.0), (0.95, 0.65, 71.0)]}


def typical_capacitance(cell):
    return 15.1e-15 * (1 + 0.0005 * ((7 * cell) % 9 - 4))


def unit_bits():
    return [unit for unit, count in enumerate(UNIT_CELLS) for _ in range(count)]


def read_parameters(path):
    scalars, points, cells = {}, {path: [] for path in PATHS}, []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] == "cell":
                cells.append((int(words[1]), float(words[2])))
            elif words and words[0] == "point":
                points[words[1]].append(tuple(float(word) for word in words[2:]))
            elif words:
                scalars[words[0]] = float(words[1])
    return scalars, points, cells


def decoded(code):
    """EN and HI of the class-G sequence, written from its description."""
    def array_code(weight):
        return (weight & 3) | sum(1 << (unit + 2) for unit in range(15) if unit < weight >> 2)
    level = min(code, FULL_SCALE)
    if level <= ARRAY_CU:
        return array_code(level), 0
    return (1 << len(UNIT_CELLS)) - 1, array_code(level - ARRAY_CU)


def plate_source(scalars, points, path, share):
    """Gain and phase straight between a path's points, and on along its end segments."""
    table = points[path]
    below = 0
    while below < len(table) - 2 and share > table[below + 1][0]:
        below += 1
    (share_low, gain_low, phase_low), (share_high, gain_high, phase_high) = table[below], table[below + 1]
    along = (share - share_low) / (share_high - share_low)
    gain = max(0.0, gain_low + along * (gain_high - gain_low))
    supply = scalars["vdd2"] if path == "vdd2" else scalars["vdd"]
    return cmath.rect(gain * 2 / math.pi * supply, math.radians(phase_low + along * (phase_high - phase_low)))


def output_voltage(parameters, enable, high):
    scalars, points, cells = parameters
    omega = 2 * math.pi * scalars["frequency"]

    # Load
    inductance, quality = scalars["series_inductance"], scalars["quality"]
    capacitance = scalars["match_capacitance"]
    series = 1j * omega * inductance + omega * inductance / quality
    match = 1 / (1j * omega * capacitance) + 1 / (omega * capacitance * quality)
    shunt = 1 / (1 / scalars["load_resistance"] + 1 / match
                 + complex(scalars["bank_conductance"], scalars["bank_susceptance"]))
    load = 1 / (series + shunt)

    # Plates at the code's shares of the array
    states = ["idle" if not enable >> unit & 1 else "vdd2" if high >> unit & 1 else "vdd" for unit, _ in cells]
    array = sum(capacitance for _, capacitance in cells)
    enabled = sum(capacitance for (_, capacitance), state in zip(cells, states) if state != "idle") / array
    on_vdd2 = sum(capacitance for (_, capacitance), state in zip(cells, states) if state == "vdd2") / array
    sources = {"idle": plate_source(scalars, points, "idle", enabled),
               "vdd": (plate_source(scalars, points, "vdd_upper", on_vdd2) if on_vdd2 > 0
                       else plate_source(scalars, points, "vdd_lower", enabled)),
               "vdd2": plate_source(scalars, points, "vdd2", on_vdd2)}

    # TOP and OUT
    total = array * 1j * omega + 1j * omega * scalars["top_capacitance"] + load
    top = sum(1j * omega * capacitance * sources[state] for (_, capacitance), state in zip(cells, states)) / total
    return top * shunt / (series + shunt)


def close(value, reference, relative=1e-9):
    return abs(value - reference) <= relative * abs(reference)


class ParameterFiles(unittest.TestCase):

    def check(self, path, scalars, points, capacitance):
        read_scalars, read_points, cells = read_parameters(path)
        self.assertEqual(read_scalars, scalars)
        self.assertEqual(read_points, points)
        self.assertEqual([unit for unit, _ in cells], unit_bits())
        for cell, (_, farads) in enumerate(cells):
            self.assertTrue(close(farads, capacitance(cell), 1e-12), f"{path} cell {cell}")

    def test_ideal_file_holds_its_description(self):
        self.check(IDEAL, IDEAL_SCALARS, IDEAL_POINTS, lambda cell: 15e-15)

    def test_typical_file_holds_its_description(self):
        self.check(TYPICAL, TYPICAL_SCALARS, TYPICAL_POINTS, typical_capacitance)


class Sweep(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        # A missing simulator fails the class, and is never a skip.
        for tool in ("make", "iverilog", "vvp", "verilator"):
            if shutil.which(tool) is None:
                raise AssertionError(f"{tool} is not on PATH, so the model cannot be tested")
        cls.folder = tempfile.mkdtemp(prefix="lynsa_model_")
        cls.addClassCleanup(shutil.rmtree, cls.folder)

        # Both images from the Makefile's model target, built once for the class
        build = subprocess.run(["make", "-C", ROOT, "--no-print-directory", f"BUILD={cls.folder}", "model"],
                               capture_output=True, text=True, timeout=900)
        if build.returncode != 0:
            raise AssertionError(f"make model failed:\n{build.stdout[-3000:]}{build.stderr[-3000:]}")
        cls.commands = {"icarus": ["vvp", "-n", os.path.join(cls.folder, "tb", "model_sweep.vvp")],
                        "verilator": [os.path.join(cls.folder, "model", "lynsa_model_sweep")]}
        cls.runs = 0

    @classmethod
    def run_sweep(cls, simulator, parameters):
        cls.runs += 1
        table = os.path.join(cls.folder, f"table_{cls.runs}.txt")
        run = subprocess.run(cls.commands[simulator] + [f"+model_parameters={parameters}", f"+model_table={table}"],
                             capture_output=True, text=True, timeout=120)
        return run, table

    def sweep(self, simulator, parameters):
        run, table = self.run_sweep(simulator, parameters)
        self.assertEqual(run.returncode, 0, f"{simulator} sweep failed:\n{run.stdout}{run.stderr}")
        rows = []
        with open(table) as handle:
            for line in handle:
                match = re.fullmatch(r"(\d+) (\S+) (\S+)\n", line)
                self.assertIsNotNone(match, f"{simulator} table line {line!r}")
                rows.append((int(match[1]), float(match[2]), float(match[3])))
        self.assertEqual([code for code, _, _ in rows], list(range(FULL_SCALE + 1)), f"{simulator} codes")
        return [amplitude for _, amplitude, _ in rows], [phase for _, _, phase in rows]

    def test_ideal_amplitude_proportional_to_code(self):
        for simulator in SIMULATORS:
            with self.subTest(simulator=simulator):
                amplitudes, phases = self.sweep(simulator, IDEAL)
                full = amplitudes[FULL_SCALE]
                self.assertGreater(full, 0)
                self.assertLessEqual(abs(amplitudes[0]), 1e-9 * full)
                for code in range(1, FULL_SCALE + 1):
                    self.assertTrue(close(amplitudes[code], full * code / FULL_SCALE),
                                    f"code {code}: {amplitudes[code]!r} against {full * code / FULL_SCALE!r}")
                    self.assertAlmostEqual(phases[code], phases[FULL_SCALE], delta=2e-6)

    def test_ideal_full_code_from_the_equations(self):
        voltage = output_voltage(read_parameters(IDEAL), *decoded(FULL_SCALE))
        for simulator in SIMULATORS:
            with self.subTest(simulator=simulator):
                amplitudes, phases = self.sweep(simulator, IDEAL)
                self.assertTrue(close(amplitudes[FULL_SCALE], abs(voltage)),
                                f"{amplitudes[FULL_SCALE]!r} against {abs(voltage)!r}")
                self.assertAlmostEqual(phases[FULL_SCALE], math.degrees(cmath.phase(voltage)), delta=1e-6)

    def test_typical_simulators_agree(self):
        icarus = self.sweep("icarus", TYPICAL)
        verilator = self.sweep("verilator", TYPICAL)
        for code in range(FULL_SCALE + 1):
            self.assertTrue(close(verilator[0][code], icarus[0][code]) or verilator[0][code] == icarus[0][code],
                            f"code {code} amplitude")
            self.assertAlmostEqual(verilator[1][code], icarus[1][code], delta=1e-6, msg=f"code {code} phase")

    def test_typical_every_code_from_the_equations(self):
        parameters = read_parameters(TYPICAL)
        amplitudes, phases = self.sweep("icarus", TYPICAL)
        self.assertEqual(amplitudes[0], 0)
        for code in range(1, FULL_SCALE + 1):
            voltage = output_voltage(parameters, *decoded(code))
            self.assertTrue(close(amplitudes[code], abs(voltage)), f"code {code}: {amplitudes[code]!r} against {abs(voltage)!r}")
            self.assertAlmostEqual(phases[code], math.degrees(cmath.phase(voltage)), delta=1e-6, msg=f"code {code}")

    def test_faulty_files_fail(self):
        with open(TYPICAL) as handle:
            lines = handle.read().splitlines()
        faults = {
            "missing name top_capacitance": [line for line in lines if not line.startswith("top_capacitance ")],
            "unreadable value of quality": [re.sub(r"^quality .*", "quality 15.0x", line) for line in lines],
            "unknown name vdd_gian": lines + ["vdd_gian 0.9"],
            "point needs a path": [re.sub(r"^point vdd_lower 0.95 ", "point vdd_lower 0.95x ", line) for line in lines],
            "fewer than two points on a path": [line for line in lines if not line.startswith("point vdd2 0.95")
                                                and not line.startswith("point vdd2 0.51")],
            "points of a path must rise": [re.sub(r"^point vdd_lower 0.95 ", "point vdd_lower 0.8 ", line)
                                           for line in lines],
            "quality given twice": lines + ["quality 15"],
            "no cell on unit bit 16": [line for line in lines if not line.startswith("cell 16 ")],
            "more than 64 cells": lines + ["cell 2 1.5e-14"] * 2,
        }
        for message, content in faults.items():
            path = os.path.join(self.folder, message.replace(" ", "_") + ".params")
            with open(path, "w") as handle:
                handle.write("\n".join(content) + "\n")
            for simulator in SIMULATORS:
                with self.subTest(fault=message, simulator=simulator):
                    run, table = self.run_sweep(simulator, path)
                    self.assertNotEqual(run.returncode, 0, f"{simulator} accepted a file with {message}")
                    self.assertIn(message, run.stdout + run.stderr)


if __name__ == "__main__":
    unittest.main()
