import math
import os
import re
import sys
import unittest
from unittest import mock

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import pa  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
WEIGHTS = [1, 2] + [4] * 15


class Corner:
    name = "tt"
    vdd = 0.9
    vdd2 = 1.8
    vdrv = 1.8
    header = "/corner/header.spice"
    netlist = "/corner/cells.spice"


def fake_table(amplitude, delay_ps, currents, cycles=pa.CODE_SETTLED + pa.WINDOW + 1):
    """A run with OUT a sine lagging the clock by delay_ps, and steady supply currents."""
    time = numpy.arange(0, cycles * pa.PERIOD, pa.PERIOD / 200)
    clock = numpy.where((time % pa.PERIOD) < pa.PERIOD / 2, 1.8, 0.0)
    out = amplitude * numpy.sin(2 * math.pi * pa.CARRIER * (time - delay_ps * 1e-12))
    table = {"time": time, "out": out, "carrier_source": clock}
    for name, current in currents.items():
        table[name] = numpy.full(time.shape, current)
    return table


CURRENTS = {"vvdd#branch": -1e-3, "vvdd2#branch": -10e-3, "vvdrv#branch": -5e-3}


class Run(unittest.TestCase):
    def test_power_and_efficiency(self):
        run = pa.Run(Corner, fake_table(0.8, 0, CURRENTS), pa.CODE_SETTLED)
        self.assertAlmostEqual(run.pout, 0.8 ** 2 / 100, places=6)
        self.assertAlmostEqual(run.p_vdd2, 18e-3, places=9)
        self.assertAlmostEqual(run.p_vdd, 0.9e-3, places=9)
        self.assertAlmostEqual(run.drain_efficiency, 100 * 6.4e-3 / 18.9e-3, places=3)

    def test_amplitude_of_the_fundamental(self):
        full = pa.Run(Corner, fake_table(0.8, 0, CURRENTS), pa.CODE_SETTLED)
        half = pa.Run(Corner, fake_table(0.4, 0, CURRENTS), pa.CODE_SETTLED)
        self.assertAlmostEqual(full.amplitude, 0.8, places=3)
        self.assertAlmostEqual(full.pout / half.pout, 4, places=3)

    def test_later_output_has_lower_phase(self):
        early = pa.Run(Corner, fake_table(0.8, 10, CURRENTS), pa.CODE_SETTLED)
        late = pa.Run(Corner, fake_table(0.8, 30, CURRENTS), pa.CODE_SETTLED)
        # 20 ps at 2.4 GHz is 17.28 degrees
        self.assertAlmostEqual(early.phase - late.phase, 17.28, places=1)

    def test_every_code_uses_the_same_window(self):
        table = fake_table(0.8, 0, CURRENTS)
        table["out"] = table["out"] * (table["time"] >= pa.CODE_SETTLED * pa.PERIOD)
        run = pa.Run(Corner, table, pa.CODE_SETTLED)
        self.assertAlmostEqual(run.amplitude, 0.8, places=3)
        self.assertAlmostEqual(run.start, 6 * pa.PERIOD)

    def test_supply_sourcing_nothing_fails(self):
        run = pa.Run(Corner, fake_table(0.8, 0, {"vvdd#branch": 0.0, "vvdd2#branch": 0.0, "vvdrv#branch": 0.0}),
                     pa.CODE_SETTLED)
        with self.assertRaises(measure.MeasureError):
            run.drain_efficiency

    def test_run_too_short_for_the_window_fails(self):
        with self.assertRaises(measure.MeasureError):
            pa.Run(Corner, fake_table(0.8, 0, CURRENTS, cycles=7), pa.CODE_SETTLED)


def plate_wave(time, high, delay):
    """Plate pulse from delay to delay + 150 ps each period, slow rise and fast fall."""
    phase = (time - delay) % pa.PERIOD
    return high * (numpy.clip(phase / 40e-12, 0, 1) - numpy.clip((phase - 150e-12) / 10e-12, 0, 1))


# The fake clock steps between two samples, so its 50% crossing lies half a sample before each period.
CLOCK_EDGE_PS = -pa.PERIOD / 400 * 1e12


class Plates(unittest.TestCase):
    def run_with_plates(self, code, u0_high, u14_high):
        table = fake_table(0.8, 0, CURRENTS)
        table["xpa.xcore.p[0]"] = plate_wave(table["time"], u0_high, 50e-12)
        table["xpa.xcore.p[59]"] = plate_wave(table["time"], u14_high, 70e-12)
        return pa.Run(Corner, table, pa.CODE_SETTLED, code)

    def test_only_enabled_plates_are_measured(self):
        centres = self.run_with_plates(16, 0.9, 0.0).plate_centres()
        self.assertEqual(sorted(centres), ["u0"])
        # crossings at 70 and 205 ps
        self.assertAlmostEqual(centres["u0"] * 1e12, 137.5 - CLOCK_EDGE_PS, places=1)

    def test_each_plate_at_half_its_own_supply(self):
        centres = self.run_with_plates(89, 1.8, 0.9).plate_centres()
        self.assertAlmostEqual(centres["u0"] * 1e12, 137.5 - CLOCK_EDGE_PS, places=1)
        self.assertAlmostEqual(centres["u14"] * 1e12, 157.5 - CLOCK_EDGE_PS, places=1)

    def test_plate_on_the_other_supply_fails(self):
        # At code 89 U14 is on VDD, so a plate reaching only half of VDD never crosses.
        with self.assertRaises(measure.MeasureError):
            self.run_with_plates(89, 1.8, 0.4).plate_centres()

    def test_plate_not_read_fails(self):
        run = self.run_with_plates(126, 1.8, 1.8)
        del run.table["xpa.xcore.p[59]"]
        with self.assertRaises(measure.MeasureError):
            run.plate_centres()


class FakeRun:
    """A code run with an amplitude on the ideal line, unless told otherwise."""

    def __init__(self, code, amplitude=None, phase=0.0, centres=None, pout=5e-3):
        self.code = code
        self.amplitude = 0.8 * code / 126 if amplitude is None else amplitude
        self.phase = phase
        self.pout = pout
        self.p_vdd = 1e-3
        self.p_vdd2 = 9e-3
        self.p_vdrv = 20e-3
        self.drain_efficiency = 100 * pout / 10e-3
        self.centres = centres or {}

    @property
    def p_total(self):
        return self.p_vdd + self.p_vdd2 + self.p_vdrv

    def plate_centres(self):
        return self.centres


def figure_values(figures):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in figures}


class Figures(unittest.TestCase):
    def codes(self, nominal, **changes):
        codes = {code: FakeRun(code) for code in [126, 89, 63, 32] + ([16] if nominal else [])}
        for code in codes:
            codes[code].centres = {"u0": 50e-12} if code in (16, 63, 89, 126) else {}
        for name, run in changes.items():
            codes[int(name[4:])] = run
        return codes

    def test_codes_on_the_line_have_no_inl(self):
        values = figure_values(pa.code_figures(Corner, self.codes(False), nominal=False))
        for code in (32, 63, 89):
            self.assertAlmostEqual(values[f"inl_{code}_lsb"], 0.0, places=3)
        self.assertAlmostEqual(values["ratio_error_pct"], 0.0, places=2)
        self.assertNotIn("inl_16_lsb", values)
        self.assertNotIn("ampm_deg", values)
        self.assertNotIn("plate_shift_ps", values)

    def test_worst_inl_in_both_orders(self):
        high = FakeRun(32, amplitude=0.8 * 32.6 / 126)
        low = FakeRun(89, amplitude=0.8 * 88.2 / 126)
        values = figure_values(pa.code_figures(Corner, self.codes(False, code32=high, code89=low), nominal=False))
        self.assertAlmostEqual(values["inl_max_lsb"], 0.8, places=3)
        high = FakeRun(89, amplitude=0.8 * 89.6 / 126)
        low = FakeRun(32, amplitude=0.8 * 31.2 / 126)
        values = figure_values(pa.code_figures(Corner, self.codes(False, code32=low, code89=high), nominal=False))
        self.assertAlmostEqual(values["inl_max_lsb"], 0.8, places=3)

    def test_weak_vdd2_cells_give_a_negative_ratio_error(self):
        # Code 63 above the line through full code means VDD2 cells give less than twice a VDD cell.
        values = figure_values(pa.code_figures(Corner, self.codes(False, code63=FakeRun(63, amplitude=0.44)),
                                               nominal=False))
        self.assertAlmostEqual(values["ratio_error_pct"], 100 * (0.8 / 0.44 / 2 - 1), places=2)
        self.assertAlmostEqual(values["inl_63_lsb"], 126 * 0.44 / 0.8 - 63, places=3)

    def test_typical_corner_adds_code_16_phase_and_plates(self):
        codes = self.codes(True)
        codes[16].phase = -2.0
        codes[126].phase = 18.0
        codes[89].centres = {"u0": 44e-12, "u14": 34e-12}
        codes[16].centres = {"u0": 58e-12}
        values = figure_values(pa.code_figures(Corner, codes, nominal=True, best_full=FakeRun(126, pout=6e-3)))
        self.assertIn("inl_16_lsb", values)
        self.assertAlmostEqual(values["ampm_deg"], 20.0)
        self.assertAlmostEqual(values["plate_shift_ps"], 24.0, places=6)
        self.assertAlmostEqual(values["plate_u14_89_ps"], 34.0)

    def test_typical_corner_gives_power_on_the_best_trim(self):
        best = FakeRun(126, pout=6e-3)
        best.p_vdd2 = 10e-3
        values = figure_values(pa.code_figures(Corner, self.codes(True), nominal=True, best_full=best))
        self.assertAlmostEqual(values["ptotal_mw"], 30.0, places=2)
        self.assertAlmostEqual(values["ptotal_best_mw"], 31.0, places=2)
        self.assertAlmostEqual(values["de_best_pct"], 60.0, places=2)

    def test_typical_corner_without_the_best_trim_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            pa.code_figures(Corner, self.codes(True), nominal=True)

    def test_missing_code_fails(self):
        codes = self.codes(True)
        del codes[16]
        with self.assertRaises(measure.MeasureError):
            pa.code_figures(Corner, codes, nominal=True, best_full=FakeRun(126))

    def test_trim_loss_from_the_scan(self):
        scan = {trim: FakeRun(126, pout=power) for trim, power in enumerate([4e-3, 5e-3, 4.5e-3])}
        values = figure_values(pa.scan_figures(2, scan, 9))
        self.assertEqual(values["best_trim"], 1)
        self.assertAlmostEqual(values["trim_loss_db"], 10 * math.log10(5 / 4.5), places=3)


class Codes(unittest.TestCase):
    def weight(self, bits):
        return sum(weight for weight, bit in zip(WEIGHTS, bits) if bit)

    def test_every_code_sums_to_itself(self):
        for code in range(127):
            enable_bits, high_bits = pa.enables(code)
            self.assertEqual(self.weight(enable_bits) + self.weight(high_bits), code)
            self.assertTrue(all(enable or not high for enable, high in zip(enable_bits, high_bits)))

    def test_code_16_enables_the_first_four_units_on_vdd(self):
        enable_bits, high_bits = pa.enables(16)
        self.assertEqual(enable_bits, [0, 0, 1, 1, 1, 1] + [0] * 11)
        self.assertEqual(high_bits, [0] * 17)

    def test_code_89_puts_b1_and_the_first_six_units_on_vdd2(self):
        enable_bits, high_bits = pa.enables(89)
        self.assertEqual(enable_bits, [1] * 17)
        self.assertEqual(high_bits, [0, 1] + [1] * 6 + [0] * 9)

    def test_code_127_is_code_126(self):
        self.assertEqual(pa.enables(127), pa.enables(126))
        self.assertEqual(pa.enables(126), ([1] * 17, [1] * 17))

    def test_codes_outside_the_range_fail(self):
        for code in (-1, 128):
            with self.assertRaises(measure.MeasureError):
                pa.enables(code)


class Tester(unittest.TestCase):
    def test_threshold_steps_before_each_strobe(self):
        ladder = [0.30, 0.34, 0.32]
        points = pa.threshold_points(ladder)
        for expected, strobe in zip(ladder, pa.strobe_times(3)):
            settled = [level for time, level in points if time <= strobe]
            self.assertAlmostEqual(settled[-1], expected, places=6)

    def test_strobe_pulse_rises_at_each_strobe(self):
        low, high, delay, rise, fall, width, period = pa.strobe_pulse(1.8)
        for index, strobe in enumerate(pa.strobe_times(4)):
            self.assertAlmostEqual(delay + index * period, strobe, places=15)
        self.assertLess(width + rise + fall, period)
        self.assertEqual((low, high), (0.0, 1.8))

    def test_decision_read_before_the_next_strobe(self):
        strobes = pa.strobe_times(3)
        for index in range(2):
            self.assertGreater(pa.decision_time(index), strobes[index] + pa.PERIOD)
            self.assertLess(pa.decision_time(index), strobes[index + 1])

    def test_pwl_times_must_rise(self):
        self.assertEqual(pa.pwl_vector([(0.0, 0.0), (1e-9, 1.8)]), "[ 0 0 1e-09 1.8 ]")
        with self.assertRaises(measure.MeasureError):
            pa.pwl_vector([(0.0, 0.0), (1e-9, 1.8), (1e-9, 0.0)])


class Deck(unittest.TestCase):
    def subcircuit_ports(self):
        with open(os.path.join(ROOT, "spice", "lynsa_pa.spice")) as handle:
            text = handle.read().replace("\n+", " ")
        line = next(line for line in text.splitlines() if line.startswith(".subckt lynsa_pa "))
        return line.split()[2:]

    def test_macro_instance_matches_its_ports(self):
        text = pa.deck(Corner).replace("\n+", " ")
        line = next(line for line in text.splitlines() if line.startswith("xpa "))
        nodes = line.split()[1:-1]
        ports = self.subcircuit_ports()
        self.assertEqual(len(nodes), len(ports))
        connection = dict(zip(ports, nodes))
        self.assertEqual(connection["TOP"], "top")
        self.assertEqual(connection["TUNE"], "out")
        self.assertEqual(connection["RFSNS"], "out")
        self.assertEqual(connection["EN16"], "en16")
        self.assertEqual(connection["HI0"], "hi0")

    def test_every_line_has_a_level_source_and_a_buffer(self):
        text = pa.deck(Corner)
        for kind in ("en", "hi"):
            for bit in range(17):
                self.assertIn(f"\nv{kind}_level{bit} {kind}_level{bit} 0 0\n", text)
        self.assertEqual(len(re.findall(r"sky130_fd_sc_hd__buf_2", text)), 34)

    def test_missing_harness_fails(self):
        with mock.patch.object(pa, "HARNESS", "/nonexistent/harness_digital.spice"):
            with self.assertRaises(measure.MeasureError):
                pa.buffer_subcircuit()


if __name__ == "__main__":
    unittest.main()
