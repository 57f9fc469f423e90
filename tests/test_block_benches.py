"""The tune, pkdet and cmp decks around ideal stand-ins (tests/cases) whose figures are known."""
import math
import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector")


class SimulationFailed(Exception):
    pass


def run_deck(bench, standin, **parameters):
    """Runs a bench deck around a stand-in and returns its figures, as signoff reads them."""
    deck = (ROOT / "benches" / bench).read_text().split("\n", 1)
    values = {"vdd": 0.9, "vdd2": 1.8, "vdrv": 1.8, "order": 1, "invert": 0}
    values.update(parameters)
    header = "".join(f".param {name}={value}\n" for name, value in values.items())
    header += ".temp 27\n" + (CASES / standin).read_text()
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        path = Path(folder, "deck.sp")
        path.write_text(deck[0] + "\n" + header + deck[1])
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                              timeout=600, env=dict(os.environ, SPICE_USERINIT_DIR=folder))
    log = done.stdout + done.stderr
    if done.returncode != 0 or any(ERROR.search(line) for line in log.split("\n")):
        raise SimulationFailed(log[-2000:])
    figures = {}
    for match in filter(None, map(FIGURE.match, done.stdout.split("\n"))):
        try:
            figures[match[1].lower()] = float(match[2])
        except ValueError:
            raise SimulationFailed(f"garbled figure {match[1]} = {match[2]}")
    return figures


def require(figures, *names):
    missing = [name for name in names if name not in figures or math.isnan(figures[name])]
    if missing:
        raise SimulationFailed(f"missing figures: {', '.join(missing)}")
    return figures


class TuneDeck(unittest.TestCase):
    names = ("c0_ff", "step_ff", "step_min_ff", "step_max_ff", "q_min", "node_min_v", "node_max_v", "stress_v")

    def check(self, order):
        figures = require(run_deck("tune.sp", "tune_standin.sp", order=order), *self.names)
        self.assertAlmostEqual(figures["c0_ff"], 400, delta=4)
        self.assertAlmostEqual(figures["step_ff"], 140, delta=1.4)
        self.assertAlmostEqual(figures["step_min_ff"], 130, delta=1.4)
        self.assertAlmostEqual(figures["step_max_ff"], 150, delta=1.4)
        self.assertAlmostEqual(figures["q_min"], 33, delta=0.7)
        self.assertAlmostEqual(figures["node_min_v"], 0.9 - 0.73*1.1, delta=0.01)
        self.assertAlmostEqual(figures["node_max_v"], 0.9 + 0.73*1.1, delta=0.01)
        self.assertAlmostEqual(figures["stress_v"], 0.9 + 0.73*1.1, delta=0.01)

    def test_worst_last(self):
        self.check(1)

    def test_worst_first(self):
        self.check(-1)

    def test_missing_plate_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            broken = (CASES / "tune_standin.sp").read_text().replace("bplate5 plate5", "bplate5 plate_five")
            name = Path(folder, "broken.sp")
            name.write_text(broken)
            with self.assertRaises(SimulationFailed):
                require(run_deck("tune.sp", name), *self.names)


class PeakDetectorDeck(unittest.TestCase):
    names = ("tap_min_v", "pko_low_v", "pko_high_v", "slope", "settle_ns", "ripple_mv")

    # The pole is 10 kohm on 100 fF plus the comparator stand-in's 2 fF, and the
    # envelope rises with 0.4 ns. Settling is where the slower exponential of the
    # two-pole step falls to 3 mV.
    pole = 1.02
    rise = 0.4

    def settle(self, coefficient):
        return self.pole*math.log(abs(coefficient)/0.003)

    def test_rectifier(self):
        figures = require(run_deck("pkdet.sp", "pkdet_standin.sp", order=1), *self.names)
        self.assertAlmostEqual(figures["tap_min_v"], 0.3 - 0.8*1.0, delta=0.005)
        self.assertAlmostEqual(figures["pko_low_v"], 0.6/math.pi, delta=0.002)
        self.assertAlmostEqual(figures["pko_high_v"], 1.0/math.pi, delta=0.002)
        self.assertAlmostEqual(figures["slope"], 1/math.pi, delta=0.002)
        largest = 1.0/math.pi*self.pole/(self.pole - self.rise)
        self.assertAlmostEqual(figures["settle_ns"], self.settle(largest), delta=0.05)
        self.assertLess(figures["ripple_mv"], 2)

    def test_small_input_worst(self):
        figures = require(run_deck("pkdet.sp", "pkdet_standin.sp", order=-1), *self.names)
        self.assertAlmostEqual(figures["tap_min_v"], 0.3 - 2*(0.95 - 1.2/math.pi), delta=0.005)
        self.assertAlmostEqual(figures["pko_low_v"], 0.95 - 1.2/math.pi, delta=0.002)
        self.assertAlmostEqual(figures["slope"], -2/math.pi, delta=0.004)

        # the reset releases the 0.95 V step 15 ps after the envelope starts
        step = 0.95*math.exp(0.015/self.pole)
        smallest = step - 1.2/math.pi*self.pole/(self.pole - self.rise)
        self.assertAlmostEqual(figures["settle_ns"], self.settle(smallest), delta=0.05)

    def test_missing_output_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            broken = (CASES / "pkdet_standin.sp").read_text().replace("btap tap", "btap tap_node")
            name = Path(folder, "broken.sp")
            name.write_text(broken)
            with self.assertRaises(SimulationFailed):
                require(run_deck("pkdet.sp", name), *self.names)


class ComparatorDeck(unittest.TestCase):
    names = ("errors", "delay_ps", "kickback_mv")

    def check(self, order):
        figures = require(run_deck("cmp.sp", "cmp_standin.sp", order=order), *self.names)
        self.assertEqual(figures["errors"], 0)
        self.assertAlmostEqual(figures["delay_ps"], 150, delta=3)
        
        # 5 aF a volt of a 1.8 V strobe onto 6.125 fF of MIM and 4 fF of wire
        self.assertAlmostEqual(figures["kickback_mv"], 1e3*5e-18*1.8/10.125e-15, delta=0.05)

    def test_slow_high(self):
        self.check(1)

    def test_slow_low(self):
        self.check(-1)

    def test_swapped_decision_counts_every_strobe(self):
        figures = require(run_deck("cmp.sp", "cmp_standin.sp", invert=1), *self.names)
        self.assertEqual(figures["errors"], 20)

    def test_garbled_ports_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            broken = (CASES / "cmp_standin.sp").read_text().replace("cmpck cmpo vdrv vss", "cmpck cmpo vdrv")
            name = Path(folder, "broken.sp")
            name.write_text(broken)
            with self.assertRaises(SimulationFailed):
                require(run_deck("cmp.sp", name), *self.names)


if __name__ == "__main__":
    unittest.main()
