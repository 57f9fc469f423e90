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


class Linearity(unittest.TestCase):
    def test_code_on_the_line(self):
        self.assertAlmostEqual(measure.inl_lsb(63, 0.5, 1.0), 0.0)

    def test_sign_above_and_below_the_line(self):
        self.assertAlmostEqual(measure.inl_lsb(63, 0.51, 1.0), 1.26)
        self.assertAlmostEqual(measure.inl_lsb(63, 0.49, 1.0), -1.26)

    def test_scale_in_lsb(self):
        # Code 63 at a quarter of full scale lies 31.5 codes below the line.
        self.assertAlmostEqual(measure.inl_lsb(63, 0.25, 1.0), -31.5)
        self.assertAlmostEqual(measure.inl_lsb(16, 0.1145, 0.7705), 126 * 0.1145 / 0.7705 - 16)

    def test_garbled_inputs_fail(self):
        for code, amplitude, full in [(63, 0.5, 0.0), (63, 0.5, float("nan")), (126, 1.0, 1.0), (0, 0.0, 1.0),
                                      (63, -0.5, 1.0), (63, float("nan"), 1.0)]:
            with self.assertRaises(measure.MeasureError):
                measure.inl_lsb(code, amplitude, full)

    def test_endpoint_fit_of_a_straight_line_is_zero(self):
        inl = measure.endpoint_inl([0.1 + 0.01 * code for code in range(127)])
        self.assertEqual(len(inl), 127)
        self.assertAlmostEqual(measure.largest_magnitude(inl), 0.0)

    def test_endpoint_fit_scale_and_sign(self):
        # A bow of 0.02 V at code 63 on a 1.26 V range is 2 LSB above the line.
        amplitudes = [0.01 * code + (0.02 if code == 63 else 0.0) for code in range(127)]
        inl = measure.endpoint_inl(amplitudes)
        self.assertAlmostEqual(inl[63], 2.0)
        self.assertAlmostEqual(inl[62], 0.0)
        self.assertAlmostEqual(measure.endpoint_inl([0.0, 0.5, 2.0])[1], -0.5)

    def test_endpoint_fit_uses_the_first_code_as_offset(self):
        self.assertAlmostEqual(measure.endpoint_inl([0.2, 0.25, 0.4])[1], -0.5)
        self.assertAlmostEqual(measure.endpoint_inl([0.2, 0.35, 0.4])[1], 0.5)

    def test_endpoint_fit_garbled_inputs_fail(self):
        for amplitudes in ([0.0, 1.0], [1.0, 0.5, 0.0], [0.0, float("nan"), 1.0], [0.0, 0.5, 0.0]):
            with self.assertRaises(measure.MeasureError):
                measure.endpoint_inl(amplitudes)

    def test_largest_magnitude_in_both_orders(self):
        self.assertAlmostEqual(measure.largest_magnitude([0.3, -0.8, 0.5]), 0.8)
        self.assertAlmostEqual(measure.largest_magnitude([0.5, -0.8, 0.3]), 0.8)
        self.assertAlmostEqual(measure.largest_magnitude([-0.2, 0.7]), 0.7)
        self.assertAlmostEqual(measure.largest_magnitude([0.7, -0.2]), 0.7)

    def test_largest_of_nothing_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.largest_magnitude([])

    def test_ratio_error_of_the_first_circuit(self):
        # 0.7705 V at full code and 0.4263 V at code 63: a VDD2 cell gives 1.807 VDD cells
        self.assertAlmostEqual(measure.ratio_error_pct(0.7705, 0.4263, 0.9, 1.8), -9.63, places=2)

    def test_ratio_error_follows_the_supply_ratio(self):
        self.assertAlmostEqual(measure.ratio_error_pct(1.98, 1.0, 0.8636, 1.71), 0.0, places=2)
        self.assertAlmostEqual(measure.ratio_error_pct(2.0, 1.0, 0.9, 1.8), 0.0)
        self.assertAlmostEqual(measure.ratio_error_pct(2.02, 1.0, 0.9, 1.8), 1.0)

    def test_ratio_error_swapped_amplitudes(self):
        self.assertAlmostEqual(measure.ratio_error_pct(1.0, 2.02, 0.9, 1.8), 100 * (1 / 2.02 / 2 - 1))

    def test_ratio_error_needs_positive_inputs(self):
        with self.assertRaises(measure.MeasureError):
            measure.ratio_error_pct(0.77, 0.0, 0.9, 1.8)
        with self.assertRaises(measure.MeasureError):
            measure.ratio_error_pct(0.77, 0.42, 0.9, float("nan"))


PERIOD = 1 / CARRIER


def trapezoid(time, high, rise_start, rise, fall_start, fall, period=PERIOD):
    """Periodic pulse: up from rise_start over rise, down from fall_start over fall."""
    phase = time % period
    up = numpy.clip((phase - rise_start) / rise, 0, 1)
    down = numpy.clip((phase - fall_start) / fall, 0, 1)
    return high * (up - down)


class Plate(unittest.TestCase):
    def waves(self, plate_high=0.9, rise_start=100e-12, fall_start=300e-12, rise=40e-12, fall=10e-12):
        time = numpy.arange(0, 4 * PERIOD, 0.5e-12)
        clock = trapezoid(time, 1.8, 0, 25e-12, PERIOD / 2, 25e-12)
        plate = trapezoid(time, plate_high, rise_start, rise, fall_start, fall)
        return time, plate, clock

    def centre(self, time, plate, level, clock):
        return measure.plate_centre(time, plate, level, clock, 0.9, PERIOD, 3 * PERIOD, PERIOD)

    def test_known_centre(self):
        time, plate, clock = self.waves()
        # crossings at 120 ps and 305 ps, clock edge at 12.5 ps
        self.assertAlmostEqual(self.centre(time, plate, 0.45, clock) * 1e12, 212.5 - 12.5, places=1)

    def test_level_is_half_the_plate_supply(self):
        time, plate, clock = self.waves(plate_high=1.8)
        self.assertAlmostEqual(self.centre(time, plate, 0.9, clock) * 1e12, 200.0, places=1)
        # a quarter of the swing: 110 ps on the slow rise, 307.5 ps on the fast fall
        self.assertAlmostEqual(self.centre(time, plate, 0.45, clock) * 1e12, 196.25, places=1)

    def test_swapped_edges_move_half_a_period(self):
        time, plate, clock = self.waves()
        inverted = 0.9 - plate
        expected = (200e-12 + PERIOD / 2) % PERIOD
        self.assertAlmostEqual(self.centre(time, inverted, 0.45, clock), expected, delta=1.5e-12)

    def test_later_plate_has_later_centre(self):
        time, early, clock = self.waves(rise_start=100e-12, fall_start=300e-12)
        _, late, _ = self.waves(rise_start=110e-12, fall_start=310e-12)
        shift = self.centre(time, late, 0.45, clock) - self.centre(time, early, 0.45, clock)
        self.assertAlmostEqual(shift * 1e12, 10.0, places=1)

    def test_centre_past_one_period(self):
        time, _, clock = self.waves()
        plate = trapezoid(time - 350e-12, 0.9, 0.0, 40e-12, 200e-12, 10e-12)
        # crossings at 370 and 555 ps, so the centre lies 450 ps after an edge
        self.assertAlmostEqual(self.centre(time, plate, 0.45, clock) * 1e12, 450 - PERIOD * 1e12, places=1)

    def test_plate_that_never_crosses_fails(self):
        time, plate, clock = self.waves(plate_high=0.9)
        with self.assertRaises(measure.MeasureError):
            self.centre(time, plate, 0.95, clock)

    def test_extra_pulse_fails(self):
        time, plate, clock = self.waves()
        double = numpy.maximum(plate, trapezoid(time, 0.9, 0.0, 10e-12, 50e-12, 10e-12))
        with self.assertRaises(measure.MeasureError):
            self.centre(time, double, 0.45, clock)

    def test_pulse_cut_by_the_run_end_is_left_out(self):
        time, _, clock = self.waves()
        keep = time < 3 * PERIOD + 50e-12
        time, clock = time[keep], clock[keep]
        # pulses centred 5 ps before each period starts; the one centred at 3 periods
        # has no fall before the run ends, so the window holds one pulse for two edges
        plate = trapezoid(time + 110e-12, 0.9, 0.0, 10e-12, 200e-12, 10e-12)
        self.assertAlmostEqual(self.centre(time, plate, 0.45, clock) * 1e12, PERIOD * 1e12 - 17.5, places=1)

    def test_clock_without_edges_fails(self):
        time, plate, _ = self.waves()
        with self.assertRaises(measure.MeasureError):
            self.centre(time, plate, 0.45, numpy.zeros(time.shape))

    def test_spread_across_the_period_boundary(self):
        spread = measure.spread_on_circle([PERIOD - 3e-12, 2e-12, PERIOD - 1e-12], PERIOD)
        self.assertAlmostEqual(spread * 1e12, 5.0, places=6)

    def test_spread_in_both_orders(self):
        self.assertAlmostEqual(measure.spread_on_circle([60e-12, 52e-12, 58e-12], PERIOD) * 1e12, 8.0)
        self.assertAlmostEqual(measure.spread_on_circle([52e-12, 60e-12, 58e-12], PERIOD) * 1e12, 8.0)


class Crossings(unittest.TestCase):
    def test_directions(self):
        time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
        values = numpy.array([0.0, 1.0, 0.0, 1.0, 0.0])
        self.assertEqual(list(measure.crossings(time, values, 0.25, rising=True)), [0.25, 2.25])
        self.assertEqual(list(measure.crossings(time, values, 0.25, rising=False)), [1.75, 3.75])

    def test_unmatched_lengths_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0.0, 1.0], [0.0], 0.5, rising=True)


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
