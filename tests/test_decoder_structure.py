"""Tests of the register check on small netlists with a known count."""

import contextlib
import io
import json
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import decoder_structure  # noqa: E402

LIBERTY = """
library (small) {
  cell ("dff") {
    ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; }
    pin ("CLK") { direction : "input"; }
    pin ("D") { direction : "input"; }
    pin ("Q") { direction : "output"; function : "IQ"; }
    pin ("Q_N") { direction : "output"; function : "IQ_N"; }
  }
  cell ("buf") {
    pin ("A") { direction : "input"; }
    pin ("X") { direction : "output"; function : "A"; }
  }
  cell ("latch") {
    latch ("IQ","IQ_N") { enable : "GATE"; data_in : "D"; }
    pin ("D") { direction : "input"; }
    pin ("GATE") { direction : "input"; }
    pin ("Q") { direction : "output"; function : "IQ"; }
  }
}
"""


def flop(q, d=100, pin="Q"):
    return {"type": "dff", "connections": {"CLK": [2], "D": [d], pin: [q]}}


def design(cells, out_bits=(10, 11, 12, 13)):
    """A module with input bits 2 and 3 and a four-bit output OUT."""
    return {"modules": {"top": {
        "ports": {"CLK": {"direction": "input", "bits": [2]},
                  "IN": {"direction": "input", "bits": [3]},
                  "OUT": {"direction": "output", "bits": list(out_bits)}},
        "cells": cells}}}


def all_flops():
    return {f"q{bit}": flop(bit) for bit in (10, 11, 12, 13)}


class Count(unittest.TestCase):

    def count(self, netlist):
        directions, flip_flops = decoder_structure.read_liberty(LIBERTY)
        with contextlib.redirect_stdout(io.StringIO()):
            return decoder_structure.unregistered(netlist, "top", ["OUT"], directions, flip_flops)

    def test_every_bit_from_a_flip_flop(self):
        self.assertEqual(self.count(design(all_flops())), 0)

    def test_inverted_output_of_a_flip_flop(self):
        cells = all_flops()
        cells["q12"] = flop(12, pin="Q_N")
        self.assertEqual(self.count(design(cells)), 0)

    def test_buffers_after_the_flip_flops(self):
        cells = all_flops()
        for bit in (11, 13):
            cells[f"q{bit}"] = flop(bit + 100)
            cells[f"b{bit}"] = {"type": "buf", "connections": {"A": [bit + 100], "X": [bit]}}
        self.assertEqual(self.count(design(cells)), 2)

    def test_latch_is_not_a_flip_flop(self):
        cells = all_flops()
        cells["q10"] = {"type": "latch", "connections": {"D": [100], "GATE": [2], "Q": [10]}}
        self.assertEqual(self.count(design(cells)), 1)

    def test_constant_and_undriven_bits(self):
        cells = all_flops()
        del cells["q11"], cells["q12"], cells["q13"]
        self.assertEqual(self.count(design(cells, out_bits=(10, 11, "0", 3))), 3)

    def test_two_drivers(self):
        cells = all_flops()
        cells["extra"] = flop(13, d=101)
        self.assertEqual(self.count(design(cells)), 1)

    def test_missing_port(self):
        with self.assertRaises(decoder_structure.NetlistError):
            directions, flip_flops = decoder_structure.read_liberty(LIBERTY)
            decoder_structure.unregistered(design(all_flops()), "top", ["EN"], directions, flip_flops)

    def test_liberty_without_flip_flops(self):
        with self.assertRaises(decoder_structure.NetlistError):
            decoder_structure.read_liberty(LIBERTY.replace("ff (", "latch ("))


class Command(unittest.TestCase):

    def run_main(self, netlist_text, liberty_text=LIBERTY):
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "netlist.json")
            liberty = os.path.join(folder, "cells.lib")
            if netlist_text is not None:
                with open(netlist, "w") as handle:
                    handle.write(netlist_text)
            with open(liberty, "w") as handle:
                handle.write(liberty_text)
            output, errors = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
                code = decoder_structure.main(["--netlist", netlist, "--liberty", liberty, "--top", "top", "--ports", "OUT"])
            return code, output.getvalue()

    def test_prints_the_figure(self):
        code, output = self.run_main(json.dumps(design(all_flops())))
        self.assertEqual(code, 0)
        self.assertIn("unregistered_outputs = 0", output.splitlines())

    def test_missing_netlist_fails(self):
        code, output = self.run_main(None)
        self.assertNotEqual(code, 0)
        self.assertNotIn("unregistered_outputs", output)

    def test_garbled_netlist_fails(self):
        code, output = self.run_main(json.dumps(design(all_flops()))[:-40])
        self.assertNotEqual(code, 0)
        self.assertNotIn("unregistered_outputs", output)

    def test_unknown_cell_fails(self):
        cells = all_flops()
        cells["q10"]["type"] = "mystery"
        code, output = self.run_main(json.dumps(design(cells)))
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
