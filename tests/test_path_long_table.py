"""Tests of the long-run table"""

import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import path_long_table  # noqa: E402

GOOD_POST = """po_periods = 470
compares = 3
errors = 0
div5_margin_ns = 3.1
div5_early_ns = 0.35
phase_error_ns = 2.01
charge_fc = 42.0
charge_error_pct = 4.4
"""


def make_run(root, bench, post, analog="analog_uw = 1.45e+02\n"):
    folder = Path(root, "spec", bench, "typ_1p20V_27C")
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    os.utime(folder / "run.log.cmd", (1000.0, 1000.0))
    (folder / "run.log").write_text(analog)
    os.utime(folder / "run.log", (4012.5, 4012.5))
    if post is not None:
        (folder / "post.log").write_text(post)
        os.utime(folder / "post.log", (4013.0, 4013.0))


class PathLongTableTest(unittest.TestCase):
    def test_complete_and_failed_runs(self):
        print("path_long_table: one complete run and one that printed nothing")
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "path_long_860", GOOD_POST)
            make_run(root, "path_long_960", None, analog="Error: timestep too small\n")
            text = path_long_table.table(root)
        rows = {line.split("|")[1].strip(): line for line in text.splitlines()[2:]}
        self.assertIn("| complete |", rows["path_long_860"])
        self.assertIn("| 3013 |", rows["path_long_860"])
        self.assertIn("| 145 |", rows["path_long_860"])
        self.assertIn("failed: no errors", rows["path_long_960"])

    def test_division_errors_are_shown(self):
        print("path_long_table: a run with division errors says so")
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "path_long_860", GOOD_POST.replace("errors = 0", "errors = 2"))
            self.assertIn("division errors", path_long_table.table(root))

    def test_no_runs_fails(self):
        print("path_long_table: an empty folder is an error")
        with tempfile.TemporaryDirectory() as root, self.assertRaises(FileNotFoundError):
            path_long_table.table(root)

    def test_sources_name_extracted_and_schematic_cells(self):
        print("path_long_table: the netlists folder tells extracted cells from schematic ones")
        with tempfile.TemporaryDirectory() as root:
            folder = Path(root, "netlists")
            folder.mkdir()
            (folder / "pump.spice").write_text("* pump, extracted by Magic\n.subckt pump A B\n.ends\n")
            (folder / "pfd.schematic.spice").write_text("* pfd\n.subckt pfd A B\n.ends\n")
            extracted, schematic = path_long_table.netlist_sources(root)
        self.assertEqual(extracted, ["pump"])
        self.assertEqual(schematic, ["pfd"])
        sentence = path_long_table.sources_sentence(extracted, schematic)
        self.assertIn("extracted layouts of pump", sentence)
        self.assertIn("schematics of pfd", sentence)

    def test_missing_netlists_fail(self):
        print("path_long_table: a run folder without netlists is an error")
        with tempfile.TemporaryDirectory() as root, self.assertRaises(FileNotFoundError):
            path_long_table.netlist_sources(root)

    def test_unknown_netlist_fails(self):
        print("path_long_table: a netlist that is neither schematic nor extracted is an error")
        with tempfile.TemporaryDirectory() as root:
            folder = Path(root, "netlists")
            folder.mkdir()
            (folder / "pump.spice").write_text("garbage\n")
            with self.assertRaises(ValueError):
                path_long_table.netlist_sources(root)


if __name__ == "__main__":
    unittest.main()
