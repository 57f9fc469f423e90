import math
import os
import sys
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import envelope  # noqa: E402
import measure  # noqa: E402


def fake_run(codes, amplitude_of, glitch=None):
    """A run whose OUT is a sine stepping with the codes, and EN/HI at the commanded levels."""
    step = envelope.CODE_CYCLES * envelope.PERIOD
    time = numpy.arange(0, envelope.FIRST_CODE_NS * 1e-9 + len(codes) * step, envelope.PERIOD / 100)
    index = numpy.clip(((time - envelope.FIRST_CODE_NS * 1e-9) // step).astype(int), 0, len(codes) - 1)
    level = numpy.array([amplitude_of(codes[i]) for i in index])
    table = {"time": time, "v(out)": level * numpy.sin(2 * math.pi * envelope.CARRIER * time),
             "v(vdrv)": numpy.full(time.shape, 1.8)}
    for bit in range(17):
        for kind in ("en", "hi"):
            table[f"v({kind}{bit})"] = numpy.zeros(time.shape)
    for position, code in enumerate(codes):
        inside = index == position
        remaining = min(code, 126)
        enabled = min(remaining, 63)
        high = remaining - enabled
        for bits_value, kind in ((enabled, "en"), (high, "hi")):
            units = bits_value // 4
            for bit in range(2, 2 + units):
                table[f"v({kind}{bit})"][inside] = 1.8
            if bits_value & 2:
                table[f"v({kind}1)"][inside] = 1.8
            if bits_value & 1:
                table[f"v({kind}0)"][inside] = 1.8
    if glitch:
        table[f"v({glitch})"][:] = 0.9
    return table


class Envelope(unittest.TestCase):
    def test_staircase_amplitudes_and_levels(self):
        codes = envelope.PLAYS["staircase"]
        amplitudes, levels = envelope.step_amplitudes(fake_run(codes, lambda code: code / 126), len(codes))
        self.assertEqual(levels, codes)
        self.assertAlmostEqual(amplitudes[0], 56 / 126, places=3)
        self.assertAlmostEqual(amplitudes[-1], 71 / 126, places=3)
        self.assertEqual(measure.falls(amplitudes), 0)

    def test_dip_at_the_boundary_is_a_fall(self):
        codes = envelope.PLAYS["staircase"]
        dip = lambda code: (code - 2 if code == 64 else code) / 126
        amplitudes, _ = envelope.step_amplitudes(fake_run(codes, dip), len(codes))
        self.assertEqual(measure.falls(amplitudes), 1)

    def test_chip_levels_follow_the_play(self):
        codes = envelope.PLAYS["chip"]
        amplitudes, levels = envelope.step_amplitudes(fake_run(codes, lambda code: code / 126), len(codes))
        self.assertEqual(levels, codes)
        self.assertEqual(measure.order_errors(codes, amplitudes), 0)

    def test_mid_level_enable_fails(self):
        codes = envelope.PLAYS["chip"]
        with self.assertRaises(measure.MeasureError):
            envelope.step_amplitudes(fake_run(codes, lambda code: code / 126, glitch="en5"), len(codes))


if __name__ == "__main__":
    unittest.main()
