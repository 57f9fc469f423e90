import json
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet_measure as measure  # noqa: E402
import datasheet_table  # noqa: E402

Error = measure.DatasheetError
POINTS = {63: 50.0, 89: 45.0, 126: 40.0}


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


class EndpointInl(unittest.TestCase):
    def test_straight_line_with_offset_is_zero(self):
        amplitudes = 0.1 + 0.01 * numpy.arange(127)
        self.assertTrue(numpy.allclose(measure.endpoint_inl(amplitudes), 0))

    def test_half_lsb_bump(self):
        amplitudes = 0.01 * numpy.arange(127)
        amplitudes[63] += 0.005
        inl = measure.endpoint_inl(amplitudes)
        self.assertAlmostEqual(inl[63], 0.5)
        self.assertAlmostEqual(inl[62], 0.0)

    def test_lsb_comes_from_the_endpoints(self):
        # Code 0 at 0.2 V and full code at 1.46 V: 10 mV a code
        amplitudes = 0.2 + 0.01 * numpy.arange(127)
        amplitudes[100] -= 0.02
        self.assertAlmostEqual(measure.endpoint_inl(amplitudes)[100], -2.0)

    def test_wrong_length_fails(self):
        with self.assertRaises(Error):
            measure.endpoint_inl(numpy.arange(126))

    def test_falling_endpoints_fail(self):
        with self.assertRaises(Error):
            measure.endpoint_inl(numpy.arange(127)[::-1] * 0.01)


class Worst(unittest.TestCase):
    def test_largest_magnitude_keeps_its_sign(self):
        self.assertEqual(measure.worst([0.5, -2.0, 1.0]), -2.0)
        self.assertEqual(measure.worst([1.0, -2.0, 0.5]), -2.0)

    def test_both_orders(self):
        self.assertEqual(measure.worst([3.0, -1.0]), 3.0)
        self.assertEqual(measure.worst([-1.0, 3.0]), 3.0)

    def test_nothing_fails(self):
        with self.assertRaises(Error):
            measure.worst([])


class Power(unittest.TestCase):
    def test_known_powers(self):
        # 0.316228 V peak into 50 ohm is 1 mW
        self.assertAlmostEqual(measure.power_dbm(math.sqrt(0.1)), 0.0, places=6)
        self.assertAlmostEqual(measure.power_dbm(2 * math.sqrt(0.1)), 6.0206, places=4)

    def test_zero_has_no_dbm(self):
        with self.assertRaises(Error):
            measure.power_dbm(0.0)

    def test_backoff(self):
        self.assertAlmostEqual(measure.backoff_db(0.4, 0.8), 6.0206, places=4)
        with self.assertRaises(Error):
            measure.backoff_db(0.0, 0.8)

    def test_phase_wraps(self):
        self.assertAlmostEqual(float(measure.phase_against([179.0], -179.0)[0]), -2.0)
        self.assertAlmostEqual(float(measure.phase_against([-179.0], 179.0)[0]), 2.0)


class Efficiency(unittest.TestCase):
    def test_transistor_points_are_met(self):
        result = measure.efficiency_at_code([63, 89, 126], POINTS)
        self.assertTrue(numpy.allclose(result, [50, 45, 40]))

    def test_linear_between_points(self):
        self.assertAlmostEqual(float(measure.efficiency_at_code([76], POINTS)[0]), 47.5)

    def test_switched_capacitor_shape_below_63(self):
        # Half the array on VDD: 2Q / (2Q + pi / 2) of the code-63 point
        q = measure.ARRAY_Q
        expected = 50 * 2 * q / (2 * q + math.pi / 2)
        self.assertAlmostEqual(float(measure.efficiency_at_code([31.5], POINTS)[0]), expected)
        self.assertAlmostEqual(q, 3.509, places=3)

    def test_zero_at_code_zero_and_rising_to_63(self):
        result = measure.efficiency_at_code(numpy.arange(64), POINTS)
        self.assertEqual(result[0], 0.0)
        self.assertTrue(numpy.all(numpy.diff(result) > 0))

    def test_outside_the_codes_fails(self):
        with self.assertRaises(Error):
            measure.efficiency_at_code([127], POINTS)

    def test_points_from_figures(self):
        figures = {"de_63_pct": 55.0, "de_89_pct": 47.0, "de_pct": 50.0}
        self.assertEqual(measure.efficiency_points(figures, "pa"), {63: 55.0, 89: 47.0, 126: 50.0})
        with self.assertRaises(Error):
            measure.efficiency_points({"de_63_pct": 55.0, "de_pct": 50.0}, "pa")
        with self.assertRaises(Error):
            measure.efficiency_points({**figures, "de_pct": 150.0}, "pa")


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_figures(self):
        path = write(self.folder.name, "command.log", "pout_dbm = 8.354\n\nde_pct = 50.16\n")
        self.assertEqual(measure.read_figures(path), {"pout_dbm": 8.354, "de_pct": 50.16})

    def test_garbled_figures_fail(self):
        for text in ("pout_dbm = 8.354\nSegmentation fault\n", "pout_dbm = abc\n", "pout_dbm = nan\n",
                     "pout_dbm = 1\npout_dbm = 2\n", ""):
            with self.subTest(text=text), self.assertRaises(Error):
                measure.read_figures(write(self.folder.name, "command.log", text))

    def test_missing_file_fails(self):
        with self.assertRaises(Error):
            measure.read_figures(Path(self.folder.name) / "absent.log")

    def test_missing_figure_fails(self):
        with self.assertRaises(Error):
            measure.require({"pout_dbm": 8.0}, ["pout_dbm", "de_pct"], "pa")

    def test_codes(self):
        text = "# code amplitude phase\n" + "".join(f"{code} {code / 100} {-code / 10}\n" for code in range(127))
        amplitudes, phases = measure.read_codes(write(self.folder.name, "codes.txt", text))
        self.assertAlmostEqual(amplitudes[126], 1.26)
        self.assertAlmostEqual(phases[10], -1.0)

    def test_garbled_codes_fail(self):
        lines = [f"{code} {code / 100} 0.0" for code in range(127)]
        cases = {
            "short": lines[:-1],
            "gap": lines[:40] + lines[41:] + ["127 1.27 0.0"],
            "word": lines[:5] + ["5 five 0.0"] + lines[6:],
            "negative": lines[:5] + ["5 -0.05 0.0"] + lines[6:],
            "fields": lines[:5] + ["5 0.05"] + lines[6:],
        }
        for name, case in cases.items():
            with self.subTest(case=name), self.assertRaises(Error):
                measure.read_codes(write(self.folder.name, "codes.txt", "\n".join(case) + "\n"))

    def test_run_date_from_the_report(self):
        path = write(self.folder.name, "report.json", json.dumps({"verdict": "FAIL"}))
        os.utime(path, (0, 86400 * 365))
        self.assertEqual(measure.run_date(self.folder.name), "1971-01-01 00:00 UTC")
        write(self.folder.name, "report.json", json.dumps({"verdict": "PASS", "date": "2027-01-02"}))
        self.assertEqual(measure.run_date(self.folder.name), "2027-01-02")

    def test_bad_report_fails(self):
        with self.assertRaises(Error):
            measure.run_date(self.folder.name)
        for text in ("{not json", json.dumps({"figures": {}})):
            write(self.folder.name, "report.json", text)
            with self.subTest(text=text), self.assertRaises(Error):
                measure.run_date(self.folder.name)


class Table(unittest.TestCase):
    def test_worst_of_a_lower_limit(self):
        self.assertEqual(datasheet_table.worst_value([5.6, 6.0], 5, None), 5.6)
        self.assertEqual(datasheet_table.worst_value([6.0, 5.6], 5, None), 5.6)

    def test_worst_of_an_upper_limit(self):
        self.assertEqual(datasheet_table.worst_value([0.02, 0.05], None, 1), 0.05)
        self.assertEqual(datasheet_table.worst_value([0.05, 0.02], None, 1), 0.05)

    def test_worst_of_a_window(self):
        self.assertEqual(datasheet_table.worst_value([45.5, 54.9], 45, 55), 54.9)
        self.assertEqual(datasheet_table.worst_value([54.9, 45.5], 45, 55), 54.9)
        self.assertLess(datasheet_table.margin(44.0, 45, 55), 0)

    def test_limit_text(self):
        self.assertEqual(datasheet_table.limit_text({"min": 5, "unit": "dBm"}), "at least 5 dBm")
        self.assertEqual(datasheet_table.limit_text({"min": 45, "max": 55, "unit": "%"}), "45 to 55%")
        self.assertEqual(datasheet_table.limit_text({"max": 0}), "at most 0")

    def test_rows(self):
        rows = [{"name": "pout_full", "figure": "pa.pout_dbm", "min": 5, "unit": "dBm", "about": "Power"},
                {"name": "model_inl", "figure": "model.inl_lsb", "max": 1, "unit": "LSB", "about": "INL"}]
        values = {"pout_full": [("tt", 8.35, "schematic"), ("ss_hot", 4.9, "schematic")]}
        sources = {"pa": {"core": True, "transistors": True}}
        text = datasheet_table.table(rows, values, {"lynsa:spec:pout_full"}, sources, "run")
        power, inl = text.splitlines()[2:]
        self.assertIn("| 8.35 |  | **4.9** |  |", power)
        self.assertIn("missed at ss_hot, pending", power)
        self.assertIn("schematic, extracted core", power)
        self.assertIn("| model | not yet run | not yet run, not on the pending list |", inl)

    def test_garbled_values_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            for text in ("row,where,value,unit,netlist\npout_full,tt,eight,dBm,schematic\n",
                         "row,where,value,unit,netlist\npout_full,tt,8\n", "pout_full,tt,8,dBm,schematic\n"):
                with self.subTest(text=text), self.assertRaises(Error):
                    datasheet_table.read_values(write(folder, "values.csv", text))
        with self.assertRaises(Error):
            datasheet_table.corner_of("tt_cold")


if __name__ == "__main__":
    unittest.main()
