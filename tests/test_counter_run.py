"""Tests of the counters' Icarus runner and the functional cell models"""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "counter"))
import run  # noqa: E402
import stdcell_functional  # noqa: E402

RUNNER = ROOT / "bench" / "counter" / "run.py"
CASES = Path(__file__).resolve().parent / "cases"


def runner(*arguments):
    with tempfile.TemporaryDirectory() as work:
        return subprocess.run([sys.executable, str(RUNNER), *arguments, "--work", work],
                              capture_output=True, text=True, timeout=300)


class ReadFigure(unittest.TestCase):
    def test_known_value(self):
        print("read_figure: a count among progress lines")
        text = "counter_bench: N = 860 done, 7 compares\ncompares = 986\nfailures = 3\n"
        self.assertEqual(run.read_figure(text, "failures"), 3)
        self.assertEqual(run.read_figure(text, "compares"), 986)

    def test_missing_fails(self):
        print("read_figure: no figure")
        with self.assertRaises(ValueError):
            run.read_figure("compares = 986\n", "failures")

    def test_twice_fails(self):
        print("read_figure: a figure printed twice")
        with self.assertRaises(ValueError):
            run.read_figure("failures = 0\nfailures = 2\n", "failures")

    def test_garbled_fails(self):
        print("read_figure: garbled and negative values")
        for text in ("failures = x\n", "failures = 1.5\n", "failures = -1\n"):
            with self.assertRaises(ValueError):
                run.read_figure(text, "failures")


class Functional(unittest.TestCase):
    def test_two_cells(self):
        print("functional: specify blocks out, delayed pins driven, flip-flop output delayed")
        text, modules = stdcell_functional.functional((CASES / "stdcell_two_cells.v").read_text())
        self.assertEqual(modules, 2)
        self.assertNotIn("specify", text)
        self.assertNotIn("ifnone", text)
        self.assertNotIn("$setuphold", text)
        flop = text[text.index("module sg13g2_dfrbpq_1"):]
        for pin in ("D", "RESET_B", "CLK"):
            self.assertEqual(flop.count(f"assign delayed_{pin} = {pin};"), 1)
        self.assertEqual(flop.count("buf #0.01 (Q, int_fwire_IQ);"), 1)
        inverter = text[:text.index("module sg13g2_dfrbpq_1")]
        self.assertNotIn("assign", inverter)
        self.assertNotIn("#", inverter)
        self.assertIn("not (Y, A);", inverter)

    def test_open_specify_fails(self):
        print("functional: a specify block that never ends")
        with self.assertRaises(ValueError):
            stdcell_functional.functional((CASES / "stdcell_open_specify.v").read_text())

    def test_no_module_fails(self):
        print("functional: a file without cells")
        with self.assertRaises(ValueError):
            stdcell_functional.functional("// nothing here\n")


class Runner(unittest.TestCase):
    def test_reset_on_rtl(self):
        print("runner: reset test on the RTL")
        result = runner("counter_reset")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(run.read_figure(result.stdout, "unknown_outputs"), 0)

    def test_garbled_netlist_fails(self):
        print("runner: a netlist that Icarus can't compile")
        result = runner("counter_reset", "--netlist", str(CASES / "counter_netlist_garbled.v"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("iverilog exited", result.stderr)

    def test_missing_netlist_fails(self):
        print("runner: a netlist that is not there")
        result = runner("counter_reset", "--netlist", str(CASES / "no_such_netlist.v"))
        self.assertNotEqual(result.returncode, 0)

    def test_stuck_outputs_fail_the_reset_test(self):
        print("runner: reset test on counters whose outputs never move")
        result = runner("counter_reset", "--netlist", str(CASES / "counter_netlist_stuck_low.v"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("did not run after reset", result.stdout)

    def test_stuck_outputs_fail_the_bench(self):
        print("runner: self-checking testbench on counters whose outputs never move")
        result = runner("counter_bench", "--netlist", str(CASES / "counter_netlist_stuck_low.v"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertGreater(run.read_figure(result.stdout, "failures"), 100)

    def test_late_div5_fails_the_bench(self):
        print("runner: DIV5 3 ns after the counters' clock lands in the decision half period")
        result = runner("counter_bench", "--div5-delay", "3.0")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertGreater(run.read_figure(result.stdout, "failures"), 0)
        self.assertIn("DIV5 changed inside a decision half period", result.stdout)


if __name__ == "__main__":
    unittest.main()
