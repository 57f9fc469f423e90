import math
import os
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CARRIER = 2.4e9


def sine(amplitude, phase_degrees, offset=0.0, cycles=6, points=3000):
    time = numpy.linspace(0, cycles / CARRIER, points)
    values = offset + amplitude * numpy.cos(2 * math.pi * CARRIER * time + math.radians(phase_degrees))
    return time, values


class Phasor(unittest.TestCase):
    def test_known_sine(self):
        time, values = sine(0.8, 30, offset=0.4)
        result = measure.phasor(time, values, CARRIER, 1 / CARRIER, 4)
        self.assertAlmostEqual(abs(result), 0.8, places=3)
        self.assertAlmostEqual(math.degrees(numpy.angle(result)), 30, places=1)

    def test_half_amplitude_is_seen(self):
        time, values = sine(0.4, 0)
        self.assertAlmostEqual(abs(measure.phasor(time, values, CARRIER, 0, 4)), 0.4, places=3)

    def test_sign_flip_moves_phase_half_a_turn(self):
        time, values = sine(1.0, 10)
        upright = measure.phasor(time, values, CARRIER, 0, 4)
        inverted = measure.phasor(time, -values, CARRIER, 0, 4)
        self.assertAlmostEqual(abs(math.degrees(numpy.angle(upright / inverted))), 180, places=1)

    def test_window_outside_run_fails(self):
        time, values = sine(1.0, 0, cycles=2)
        with self.assertRaises(measure.MeasureError):
            measure.phasor(time, values, CARRIER, 0, 4)

    def test_partial_cycles_fail(self):
        time, values = sine(1.0, 0)
        with self.assertRaises(measure.MeasureError):
            measure.phasor(time, values, CARRIER, 0, 2.5)


class Mean(unittest.TestCase):
    def test_square_of_sine(self):
        time, values = sine(1.0, 0)
        self.assertAlmostEqual(measure.mean(time, values ** 2, 0, 4 / CARRIER), 0.5, places=3)

    def test_empty_window_fails(self):
        time, values = sine(1.0, 0)
        with self.assertRaises(measure.MeasureError):
            measure.mean(time, values, 1e-9, 1e-9)


class Staircase(unittest.TestCase):
    def test_rising(self):
        self.assertEqual(measure.falls([1.0, 2.0, 3.0]), 0)

    def test_fall_in_both_orders(self):
        self.assertEqual(measure.falls([1.0, 3.0, 2.0, 4.0]), 1)
        self.assertEqual(measure.falls([4.0, 2.0, 3.0, 1.0]), 2)

    def test_flat_step_counts(self):
        self.assertEqual(measure.falls([1.0, 1.0, 2.0]), 1)

    def test_single_step_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.falls([1.0])


class Order(unittest.TestCase):
    def test_in_order(self):
        self.assertEqual(measure.order_errors([52, 126, 8], [0.4, 1.0, 0.06]), 0)

    def test_swapped_pair_both_ways(self):
        self.assertEqual(measure.order_errors([63, 64], [0.51, 0.50]), 1)
        self.assertEqual(measure.order_errors([64, 63], [0.51, 0.50]), 0)
        self.assertEqual(measure.order_errors([64, 63], [0.50, 0.51]), 1)

    def test_repeated_code_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.order_errors([5, 5], [0.1, 0.2])

    def test_unpaired_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.order_errors([1, 2, 3], [0.1, 0.2])


class Spread(unittest.TestCase):
    def test_across_the_wrap(self):
        self.assertAlmostEqual(measure.phase_spread([179.0, -178.0, 175.0]), 7.0)

    def test_order_does_not_matter(self):
        self.assertAlmostEqual(measure.phase_spread([10.0, 2.0, 6.0]), 8.0)
        self.assertAlmostEqual(measure.phase_spread([2.0, 10.0, 6.0]), 8.0)


class Trim(unittest.TestCase):
    def procedure(self):
        return measure.TrimProcedure(floor=0.2, coarse_step=0.04, fine_step=0.01)

    def test_first_code_climbs_coarse_steps(self):
        procedure = self.procedure()
        for level, expected in zip(procedure.ladder(0, 3), [0.2, 0.24, 0.28]):
            self.assertAlmostEqual(level, expected)
        self.assertEqual(procedure.record(0, [True, True, True, False]), 3)
        self.assertAlmostEqual(procedure.best_level, 0.28)

    def test_later_codes_climb_fine_steps_from_the_best(self):
        procedure = self.procedure()
        procedure.record(0, [True, True, True, False])
        for level, expected in zip(procedure.ladder(0, 2), [0.29, 0.30]):
            self.assertAlmostEqual(level, expected)
        self.assertEqual(procedure.record(1, [False]), 0)
        self.assertEqual(procedure.record(2, [True, True, False]), 2)
        self.assertEqual(procedure.best_code, 2)
        self.assertAlmostEqual(procedure.best_level, 0.30)
        self.assertAlmostEqual(procedure.ladder(2, 1)[0], 0.33)

    def test_equal_code_does_not_win(self):
        procedure = self.procedure()
        procedure.record(3, [True, False])
        procedure.record(4, [False])
        self.assertEqual(procedure.best_code, 3)

    def test_code_below_the_floor_leaves_the_coarse_ladder(self):
        procedure = self.procedure()
        self.assertEqual(procedure.record(0, [False, False]), 0)
        self.assertIsNone(procedure.best_code)
        self.assertAlmostEqual(procedure.ladder(1, 1)[0], 0.24)

    def test_ladder_without_a_low_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.procedure().record(0, [True, True])

    def test_no_strobe_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.procedure().record(0, [])


class Table(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_named_columns(self):
        path = self.write(" time v(out) i(vdd2)\n 0 1 2\n 1e-12 3 4\n")
        table = measure.read_table(path)
        self.assertEqual(list(table["v(out)"]), [1.0, 3.0])

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table("/nonexistent/lynsa.txt")

    def test_garbled_row_fails(self):
        path = self.write(" time v(out)\n 0 1\n 1e-12 nonsense\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path)

    def test_short_row_fails(self):
        path = self.write(" time v(out) v(top)\n 0 1 2\n 1e-12 3\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path)

    def test_empty_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(self.write(""))


if __name__ == "__main__":
    unittest.main()
