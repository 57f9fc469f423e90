import math
import os
import sys
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import pa  # noqa: E402


class Corner:
    vdd = 0.9
    vdd2 = 1.8
    vdrv = 1.8


def fake_table(amplitude, delay_ps, currents, decisions):
    """A run with OUT a sine lagging the clock by delay_ps, steady supply currents and CMPO levels."""
    strobes = pa.strobe_times(len(decisions))
    stop = (strobes[-1] + pa.STROBE_CYCLES * pa.PERIOD) if decisions else (pa.CODE_SETTLED + pa.WINDOW + 1) * pa.PERIOD
    time = numpy.arange(0, stop, pa.PERIOD / 200)
    clock = numpy.where((time % pa.PERIOD) < pa.PERIOD / 2, 1.8, 0.0)
    out = amplitude * numpy.sin(2 * math.pi * pa.CARRIER * (time - delay_ps * 1e-12))
    cmpo = numpy.zeros(time.shape)
    for strobe, decision in zip(strobes, decisions):
        cmpo[(time > strobe + 0.5 * pa.PERIOD) & (time < strobe + pa.STROBE_CYCLES * pa.PERIOD)] = 1.8 * decision
    table = {"time": time, "v(out)": out, "v(carrier_source)": clock, "v(cmpo)": cmpo}
    for name, current in currents.items():
        table[name] = numpy.full(time.shape, current)
    return table


CURRENTS = {"vvdd#branch": -1e-3, "vvdd2#branch": -10e-3, "vvdrv#branch": -5e-3}


class Run(unittest.TestCase):
    def test_power_and_efficiency(self):
        run = pa.Run(Corner, fake_table(0.8, 0, CURRENTS, []), 0)
        self.assertAlmostEqual(run.pout, 0.8 ** 2 / 100, places=6)
        self.assertAlmostEqual(run.p_vdd2, 18e-3, places=9)
        self.assertAlmostEqual(run.p_vdd, 0.9e-3, places=9)
        self.assertAlmostEqual(run.drain_efficiency, 100 * 6.4e-3 / 18.9e-3, places=3)

    def test_half_amplitude_is_a_quarter_of_the_power(self):
        full = pa.Run(Corner, fake_table(0.8, 0, CURRENTS, []), 0)
        half = pa.Run(Corner, fake_table(0.4, 0, CURRENTS, []), 0)
        self.assertAlmostEqual(full.pout / half.pout, 4, places=3)

    def test_later_output_has_lower_phase(self):
        early = pa.Run(Corner, fake_table(0.8, 10, CURRENTS, []), 0)
        late = pa.Run(Corner, fake_table(0.8, 30, CURRENTS, []), 0)
        # 20 ps at 2.4 GHz is 17.28 degrees
        self.assertAlmostEqual(early.phase - late.phase, 17.28, places=1)

    def test_decisions_follow_cmpo(self):
        run = pa.Run(Corner, fake_table(0.8, 0, CURRENTS, [True, True, False]), 3)
        self.assertEqual(run.decisions, [True, True, False])

    def test_supply_sourcing_nothing_fails(self):
        run = pa.Run(Corner, fake_table(0.8, 0, {"vvdd#branch": 0.0, "vvdd2#branch": 0.0, "vvdrv#branch": 0.0}, []), 0)
        with self.assertRaises(measure.MeasureError):
            run.drain_efficiency


class Waves(unittest.TestCase):
    def test_code_bits_most_significant_first(self):
        self.assertEqual(pa.code_bits(89), [1, 0, 1, 1, 0, 0, 1])
        self.assertEqual(pa.code_bits(6), [0, 0, 0, 0, 1, 1, 0])

    def test_threshold_steps_before_each_strobe(self):
        ladder = [0.30, 0.34, 0.32]
        points = [float(value) for value in pa.threshold_wave(ladder).split()]
        times, levels = points[0::2], points[1::2]
        strobes = pa.strobe_times(3)
        for expected, strobe in zip(ladder, strobes):
            settled = [level for time, level in zip(times, levels) if time <= strobe]
            self.assertAlmostEqual(settled[-1], expected, places=6)

    def test_one_strobe_pulse_each(self):
        points = [float(value) for value in pa.strobe_wave(4).split()]
        levels = points[1::2]
        rises = sum(1 for low, high in zip(levels, levels[1:]) if low == 0 and high == 1)
        self.assertEqual(rises, 4)


if __name__ == "__main__":
    unittest.main()
