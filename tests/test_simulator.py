import math
import os
import subprocess
import sys
import tempfile
import textwrap
import unittest

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")
sys.path.insert(0, BENCHES)
import simulator  # noqa: E402

# 1 kohm and 1 pF, a step of 1 V at 1 ns
RC_DECK = """RC step
vstep step 0 pwl(0 0 1n 0 1.001n 1)
rseries step charge 1k
cload charge 0 1p
.options klu
.end
"""

SHORTED_DECK = """Two sources across one node
vfirst node 0 1
vsecond node 0 2
.end
"""


class Simulator(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def deck(self, text):
        path = os.path.join(self.folder.name, "deck.sp")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def session(self):
        return simulator.Simulator(os.path.join(self.folder.name, "ngspice.log"))

    def test_step_response(self):
        with self.session() as session:
            session.load(self.deck(RC_DECK))
            self.assertFalse(session.transient(1e-12, 3e-9, 5e-12))
            table = session.table(["charge"])
        self.assertAlmostEqual(table["time"][-1], 3e-9, delta=1e-15)
        # one time constant after the step
        index = abs(table["time"] - 2.001e-9).argmin()
        self.assertAlmostEqual(table["charge"][index], 1 - math.exp(-1), places=2)

    def test_pause_resume_and_alter(self):
        with self.session() as session:
            session.load(self.deck(RC_DECK))
            self.assertTrue(session.transient(1e-12, 3e-9, 5e-12, pause=0.5e-9))
            self.assertLess(session.vector("time")[-1], 0.6e-9)
            session.command("alter @vstep[pwl] = [ 0 0 1n 0 1.001n 2 ]")
            self.assertTrue(session.resume(3e-9, pause=2.001e-9))
            self.assertFalse(session.resume(3e-9))
            table = session.table(["charge"])
        index = abs(table["time"] - 2.001e-9).argmin()
        self.assertAlmostEqual(table["charge"][index], 2 * (1 - math.exp(-1)), places=2)
        self.assertAlmostEqual(table["time"][-1], 3e-9, delta=1e-15)

    def test_second_analysis_replaces_the_first(self):
        with self.session() as session:
            session.load(self.deck(RC_DECK))
            session.transient(1e-12, 1e-9, 5e-12)
            session.transient(1e-12, 2e-9, 5e-12)
            self.assertAlmostEqual(session.vector("time")[-1], 2e-9, delta=1e-15)
            plots = [line for line in session.command("setplot") if "tran" in line]
            self.assertEqual(len(plots), 1, plots)

    def test_missing_vector_fails(self):
        with self.session() as session:
            session.load(self.deck(RC_DECK))
            session.transient(1e-12, 1e-9, 5e-12)
            with self.assertRaises(simulator.SimulatorError):
                session.vector("nothing")

    def test_failed_analysis_fails(self):
        with self.session() as session:
            session.load(self.deck(SHORTED_DECK))
            with self.assertRaises(simulator.SimulatorError):
                session.transient(1e-12, 1e-9, 5e-12)

    def test_unknown_device_fails(self):
        with self.session() as session:
            session.load(self.deck(RC_DECK))
            with self.assertRaises(simulator.SimulatorError):
                session.command("alter @vnothing[dc] = 1")

    def test_missing_deck_fails(self):
        with self.session() as session:
            with self.assertRaises(simulator.SimulatorError):
                session.load(os.path.join(self.folder.name, "nothing.sp"))

    def test_nothing_but_figures_reaches_standard_output(self):
        script = textwrap.dedent(f"""
            import sys
            sys.path.insert(0, {BENCHES!r})
            import simulator
            with simulator.Simulator("ngspice.log") as session:
                session.load("deck.sp")
                session.transient(1e-12, 1e-9, 5e-12)
            print("figure = 1")
            """)
        self.deck(RC_DECK)
        result = subprocess.run([sys.executable, "-c", script], cwd=self.folder.name, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "figure = 1\n")

    def test_exit_of_ngspice_fails_every_later_command(self):
        # ngspice cannot run again in a process once it has exited, so this runs in its own.
        script = textwrap.dedent(f"""
            import sys
            sys.path.insert(0, {BENCHES!r})
            import simulator
            with simulator.Simulator("ngspice.log") as session:
                session.load("deck.sp")
                try:
                    session.command("quit")
                except simulator.SimulatorError:
                    pass
                session.transient(1e-12, 1e-9, 5e-12)
            """)
        self.deck(RC_DECK)
        result = subprocess.run([sys.executable, "-c", script], cwd=self.folder.name, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SimulatorError", result.stderr)


if __name__ == "__main__":
    unittest.main()
