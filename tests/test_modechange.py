import os
import subprocess
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import modechange  # noqa: E402

PERIOD = 416.667e-12
VDD, VDD2 = 0.9, 1.8
STEP = 1e-12


def trapezoid(time, start, width, level, edge=20e-12):
    """0 before start, a linear edge up to level, flat for width, a linear edge back down."""
    rise = numpy.clip((time - start) / edge, 0, 1)
    fall = numpy.clip((time - start - edge - width) / edge, 0, 1)
    return level * (rise - fall)


class Waves:
    """A unit whose plate pulses once a carrier period, with chosen gates and rails per pulse."""

    def __init__(self, cycles=8):
        self.time = numpy.arange(0, cycles * PERIOD, STEP)
        self.plate = numpy.zeros_like(self.time)
        self.gp = numpy.full_like(self.time, VDD2)
        self.gv = numpy.zeros_like(self.time)
        self.delivered = numpy.zeros_like(self.time)
        self.absorbed = numpy.zeros_like(self.time)

    def pulse(self, cycle, level, high=False, mid=False, width=150e-12):
        start = (cycle + 0.25) * PERIOD
        self.plate += trapezoid(self.time, start, width, level)
        if high:
            self.gp -= trapezoid(self.time, start - 30e-12, width + 40e-12, VDD2)
        if mid:
            self.gv += trapezoid(self.time, start - 30e-12, width + 40e-12, VDD2)

    def runts(self):
        return modechange.runts(self.time, self.plate, self.gp, self.gv, VDD, VDD2)

    def charge(self, changes=(0.0,)):
        return modechange.shoot_charge(self.time, self.plate, self.gp, self.gv, self.delivered,
                                       self.absorbed, VDD, VDD2, list(changes))


class Runts(unittest.TestCase):
    def test_full_pulses_on_each_rail_are_clean(self):
        waves = Waves()
        for cycle in range(3):
            waves.pulse(cycle, VDD2, high=True)
        for cycle in range(3, 6):
            waves.pulse(cycle, VDD, mid=True)
        self.assertEqual(waves.runts(), 0)

    def test_half_height_pulse_counts_once(self):
        waves = Waves()
        waves.pulse(0, VDD2, high=True)
        waves.pulse(1, 0.5 * VDD2, high=True)
        waves.pulse(2, VDD2, high=True)
        self.assertEqual(waves.runts(), 1)

    def test_pulse_is_judged_against_its_own_rail(self):
        # a full VDD swing is a runt when the VDD2 pull-up drove it, and clean when the VDD one did
        on_high = Waves()
        on_high.pulse(0, VDD, high=True)
        on_mid = Waves()
        on_mid.pulse(0, VDD, mid=True)
        self.assertEqual(on_high.runts(), 1)
        self.assertEqual(on_mid.runts(), 0)

    def test_pulse_using_both_pull_ups_counts(self):
        waves = Waves()
        waves.pulse(0, VDD2, high=True, mid=True)
        self.assertEqual(waves.runts(), 1)

    def test_both_gates_on_without_a_pulse_counts(self):
        waves = Waves()
        waves.gp -= trapezoid(waves.time, PERIOD, 100e-12, VDD2)
        waves.gv += trapezoid(waves.time, PERIOD, 100e-12, VDD2)
        self.assertEqual(waves.runts(), 1)

    def test_small_coupling_bump_is_not_a_pulse(self):
        waves = Waves()
        waves.plate += trapezoid(waves.time, PERIOD, 50e-12, 0.05)
        self.assertEqual(waves.runts(), 0)


class Charge(unittest.TestCase):
    def overlapped(self, delivered, absorbed):
        waves = Waves()
        window = (waves.time > PERIOD) & (waves.time < PERIOD + 20e-12)
        waves.gp[window] = 0.0
        waves.gv[window] = VDD2
        waves.delivered[window] = delivered
        waves.absorbed[window] = absorbed
        return waves

    def test_overlap_charge_is_the_smaller_current(self):
        # 1 mA out of VDD2 and 0.5 mA into VDD for 20 ps carry 10 fC across
        charge = self.overlapped(1e-3, 0.5e-3).charge()
        self.assertAlmostEqual(charge * 1e15, 10.0, delta=0.5)

    def test_current_out_of_vdd_is_not_shoot_through(self):
        self.assertEqual(self.overlapped(1e-3, -0.5e-3).charge(), 0.0)

    def test_no_charge_without_overlap(self):
        waves = self.overlapped(1e-3, 0.5e-3)
        waves.gv[:] = 0.0
        self.assertEqual(waves.charge(), 0.0)

    def test_dump_into_vdd_after_vdd2_counts(self):
        # the plate goes to VDD2, the VDD2 pull-up lets go, and the VDD one takes it back down to VDD,
        # passing 2 mA into VDD for 30 ps: 60 fC
        waves = Waves()
        start = 1.25 * PERIOD
        waves.plate += trapezoid(waves.time, start, 250e-12, VDD) + trapezoid(waves.time, start, 100e-12, VDD2 - VDD)
        waves.gp -= trapezoid(waves.time, start - 30e-12, 100e-12, VDD2)
        waves.gv += trapezoid(waves.time, start + 150e-12, 100e-12, VDD2)
        dump = (waves.time > start + 180e-12) & (waves.time < start + 210e-12)
        waves.absorbed[dump] = 2e-3
        self.assertEqual(waves.runts(), 1)
        self.assertAlmostEqual(waves.charge() * 1e15, 60.0, delta=3.0)

    def test_worst_window_is_taken_either_order(self):
        for first, second in ((1e-3, 3e-3), (3e-3, 1e-3)):
            waves = Waves()
            for cycle, amps in ((1, first), (5, second)):
                window = (waves.time > cycle * PERIOD) & (waves.time < cycle * PERIOD + 10e-12)
                waves.gp[window] = 0.0
                waves.gv[window] = VDD2
                waves.delivered[window] = amps
                waves.absorbed[window] = amps
            charge = waves.charge(changes=(0.0, 3 * PERIOD))
            self.assertAlmostEqual(charge * 1e15, 30.0, delta=1.5)


class Idle(unittest.TestCase):
    def count(self, cycles_firing, enable_low_from, enable_low_to):
        waves = Waves(cycles=10)
        for cycle in cycles_firing:
            waves.pulse(cycle, VDD, mid=True)
        enable = numpy.where((waves.time >= enable_low_from * PERIOD) & (waves.time < enable_low_to * PERIOD),
                             0.0, VDD2)
        return modechange.idle_pulses(waves.time, waves.plate, enable, VDD, VDD2)

    def test_unit_that_stops_is_clean(self):
        self.assertEqual(self.count([0, 1, 2, 3, 8, 9], 3, 8), 0)

    def test_unit_that_keeps_firing_counts_each_pulse(self):
        self.assertEqual(self.count(range(10), 3, 8), 3)

    def test_pulses_with_enable_high_do_not_count(self):
        self.assertEqual(self.count(range(10), 10, 10), 0)


class Measure(unittest.TestCase):
    def columns(self, vdd2_branch, vdd_branch):
        waves = Waves(cycles=40)
        time = waves.time
        toggles = numpy.floor(numpy.clip(time / (3 * PERIOD) - 0.5, 0, 12)) % 2
        window = (time > 20 * PERIOD) & (time < 20 * PERIOD + 20e-12)
        waves.gp[window] = 0.0
        waves.gv[window] = VDD2
        return {"time": time, "vdd": numpy.full_like(time, VDD), "vdd2": numpy.full_like(time, VDD2),
                "vdrv": numpy.full_like(time, VDD2), "enable_source": VDD2 * toggles,
                "high_source": VDD2 * (1 - toggles), "xcore.p[0]": waves.plate, "gn": numpy.zeros_like(time),
                "gp": waves.gp, "gv": waves.gv, "vvdd2#branch": numpy.where(window, vdd2_branch, 0.0),
                "vvdd#branch": numpy.where(window, vdd_branch, 0.0)}

    def test_spice_signs(self):
        # ngspice gives a source that delivers current a negative branch current
        result = modechange.measure(self.columns(-1e-3, 0.5e-3))
        self.assertAlmostEqual(result["shoot_fc"], 10.0, delta=0.5)
        self.assertEqual(result["runts"], 1)

    def test_swapped_signs_carry_nothing(self):
        self.assertEqual(modechange.measure(self.columns(1e-3, -0.5e-3))["shoot_fc"], 0.0)


class Files(unittest.TestCase):
    def run_script(self, text):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                with open(os.path.join(folder, "modechange.txt"), "w") as handle:
                    handle.write(text)
            script = os.path.join(os.path.dirname(__file__), "..", "benches", "modechange.py")
            return subprocess.run([sys.executable, script], env=dict(os.environ, SIGNOFF_DIR=folder),
                                  capture_output=True, text=True)

    def test_missing_file_fails(self):
        done = self.run_script(None)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("runts =", done.stdout)

    def test_garbled_file_fails(self):
        header = " ".join(modechange.COLUMNS) + "\n"
        done = self.run_script(header + "0 0.9 1.8 oops\n" * 200)
        self.assertNotEqual(done.returncode, 0)

    def test_missing_column_fails(self):
        header = " ".join(modechange.COLUMNS[:-1]) + "\n"
        rows = "\n".join(" ".join(["%g" % (i * 1e-12)] + ["0"] * 10) for i in range(200))
        done = self.run_script(header + rows + "\n")
        self.assertNotEqual(done.returncode, 0)

    def test_too_few_changes_fail(self):
        header = " ".join(modechange.COLUMNS) + "\n"
        rows = "\n".join(" ".join(["%g" % (i * 1e-12), "0.9", "1.8", "1.8"] + ["0"] * 8) for i in range(200))
        done = self.run_script(header + rows + "\n")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("changes", done.stderr)


if __name__ == "__main__":
    unittest.main()
