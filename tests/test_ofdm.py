import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import ofdm  # noqa: E402

Error = ofdm.OfdmError
POINTS = {63: 50.0, 89: 45.0, 126: 40.0}


class Envelope(unittest.TestCase):
    def test_fixed_seed_repeats(self):
        self.assertTrue(numpy.array_equal(ofdm.envelope(), ofdm.envelope()))

    def test_length_and_peak_to_average(self):
        magnitude = ofdm.envelope()
        self.assertEqual(magnitude.size, 8192)
        self.assertTrue(9 < ofdm.papr_db(magnitude) < 11)

    def test_quantise(self):
        codes = ofdm.quantise([0.0, 0.25, 0.5, 1.0, 2.0])
        self.assertEqual(list(codes), [0, 16, 32, 63, 126])

    def test_quantise_bad_envelopes_fail(self):
        for magnitude in ([], [0.0, 0.0], [1.0, -0.5], [1.0, math.nan]):
            with self.subTest(magnitude=magnitude), self.assertRaises(Error):
                ofdm.quantise(magnitude)

    def test_papr(self):
        self.assertAlmostEqual(ofdm.papr_db([1.0, -1.0]), 0.0)
        self.assertAlmostEqual(ofdm.papr_db([2.0, 0.0, 0.0, 0.0]), 10 * math.log10(4))
        with self.assertRaises(Error):
            ofdm.papr_db([0.0, 0.0])


class Scores(unittest.TestCase):
    def test_exact_envelope(self):
        figures = ofdm.scores([126, 63], [1.0, 0.5], [1.0, 0.5], POINTS)
        self.assertAlmostEqual(figures["rms_error_pct"], 0.0)
        # 10 mW and 2.5 mW
        self.assertAlmostEqual(figures["pout_avg_dbm"], 10 * math.log10(6.25), places=6)
        self.assertAlmostEqual(figures["papr_db"], 10 * math.log10(2 / 1.25), places=6)
        # 12.5 mW out of 25 mW at 40% and 5 mW at 50%
        self.assertAlmostEqual(figures["de_avg_pct"], 100 * 12.5 / 30, places=6)

    def test_error_against_the_scaled_envelope(self):
        # Full code gives 2 V, so the ideal is 2 V and 1 V; the error is 0.2 V on one sample.
        figures = ofdm.scores([126, 63], [1.0, 0.5], [2.0, 1.2], POINTS)
        self.assertAlmostEqual(figures["rms_error_pct"], 100 * math.sqrt(0.02) / math.sqrt(2.5))

    def test_code_zero_counts_in_no_efficiency_sum(self):
        with_zero = ofdm.scores([126, 63, 0], [1.0, 0.5, 0.0], [1.0, 0.5, 0.0], POINTS)
        self.assertAlmostEqual(with_zero["de_avg_pct"], 100 * 12.5 / 30, places=6)

    def test_no_full_code_fails(self):
        with self.assertRaises(Error):
            ofdm.scores([63, 32], [0.5, 0.25], [0.5, 0.25], POINTS)

    def test_unequal_full_code_fails(self):
        with self.assertRaises(Error):
            ofdm.scores([126, 126], [1.0, 1.0], [1.0, 1.1], POINTS)

    def test_lengths_must_match(self):
        with self.assertRaises(Error):
            ofdm.scores([126, 63], [1.0], [1.0, 0.5], POINTS)


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = Path(self.folder.name) / "file.txt"

    def test_written_envelope_reads_back(self):
        codes, magnitude = ofdm.write_envelope(Path(self.folder.name))
        self.assertTrue(numpy.array_equal(ofdm.read_codes_hex(Path(self.folder.name) / ofdm.CODES_FILE), codes))
        ideal = ofdm.read_column(Path(self.folder.name) / ofdm.ENVELOPE_FILE)
        self.assertEqual(ideal.max(), 1.0)
        self.assertEqual(codes.max(), 126)

    def test_bad_codes_fail(self):
        for text in ("", "7e\nzz\n", "7f\n"):
            self.path.write_text(text)
            with self.subTest(text=text), self.assertRaises(Error):
                ofdm.read_codes_hex(self.path)

    def test_played(self):
        self.path.write_text("0 126 8.0e-01 10.0\n1 63 4.0e-01 5.0\n")
        self.assertTrue(numpy.allclose(ofdm.read_played(self.path, [126, 63]), [0.8, 0.4]))

    def test_bad_played_fails(self):
        cases = {
            "other code": "0 126 0.8 10.0\n1 62 0.4 5.0\n",
            "skipped index": "0 126 0.8 10.0\n2 63 0.4 5.0\n",
            "short": "0 126 0.8 10.0\n",
            "longer": "0 126 0.8 10.0\n1 63 0.4 5.0\n2 63 0.4 5.0\n",
            "nan": "0 126 0.8 10.0\n1 63 nan 5.0\n",
            "garbled": "0 126 0.8 10.0\nFATAL: model\n",
        }
        for name, text in cases.items():
            self.path.write_text(text)
            with self.subTest(case=name), self.assertRaises(Error):
                ofdm.read_played(self.path, [126, 63])


if __name__ == "__main__":
    unittest.main()
