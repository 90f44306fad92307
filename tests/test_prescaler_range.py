"""Tests of the prescaler frequency range table"""

import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import prescaler_range  # noqa: E402

CORNERS = prescaler_range.CORNERS

# errors at each carrier (MHz): typical fails below 200 and above 1500
TYPICAL = {100: 3, 200: 0, 500: 0, 860: 0, 1000: 0, 1500: 0, 2000: 4}


def write_sweep(root, name, runs, netlist="layout", reverse=False, step=None):
    """A signoff sim output folder: values.csv with one row per (corner, MHz, errors), none where
    errors is None (ngspice stopped), and a timed folder for every run."""
    folder = Path(root, name)
    spec = folder / "spec"
    spec.mkdir(parents=True)
    suffix = f" tstep={step}" if step else ""
    rows = [f"prescaler_division,{corner} fck={mhz}meg{suffix},{errors},,{netlist}"
            for corner, mhz, errors in runs if errors is not None]
    if reverse:
        rows.reverse()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
    for corner, mhz, _ in runs:
        run = spec / "prescaler_1g" / f"{corner} fck={mhz}meg{suffix}".replace(" ", "_").replace("=", "_")
        run.mkdir(parents=True)
        for name, moment in (("run.log.cmd", 1000.0), ("run.log", 1030.0), ("post.log", 1030.0)):
            (run / name).write_text("")
            os.utime(run / name, (moment, moment))
    netlists = folder / "netlists"
    netlists.mkdir()
    (netlists / "prescaler.spice").write_text("* prescaler, extracted by Magic\n.subckt prescaler A\n.ends\n")
    return folder


def every_corner(typical=TYPICAL):
    runs = [("typ_1p20V_27C", mhz, errors) for mhz, errors in typical.items()]
    for corner in CORNERS[1:]:
        runs += [(corner, mhz, 0) for mhz in typical]
    return runs


class Span(unittest.TestCase):
    def test_known_edges(self):
        print("prescaler_range: edges of a known sweep")
        self.assertEqual(prescaler_range.span({float(mhz): errors for mhz, errors in TYPICAL.items()}),
                         (200.0, 100.0, 1500.0, 2000.0, True))

    def test_failure_inside_the_band(self):
        print("prescaler_range: a failure at 860 MHz leaves the band outside")
        runs = {100.0: 0, 500.0: 0, 860.0: 2, 1000.0: 0, 3000.0: 0}
        self.assertEqual(prescaler_range.span(runs), (1000.0, 860.0, 3000.0, None, False))

    def test_run_without_a_figure_is_not_correct(self):
        print("prescaler_range: a run without a figure ends the range")
        runs = {100.0: 0, 500.0: None, 860.0: 0, 1000.0: 0, 2000.0: 0}
        self.assertEqual(prescaler_range.span(runs), (860.0, 500.0, 2000.0, None, True))

    def test_no_correct_run(self):
        print("prescaler_range: a corner with no correct run has no range")
        self.assertEqual(prescaler_range.span({860.0: 1, 1000.0: 5}), (None, None, None, None, False))


def as_runs(results, step="10p"):
    return [(corner, float(mhz), step, errors) for corner, carriers in results.items() for mhz, errors in carriers.items()]


class Refine(unittest.TestCase):
    def test_two_carriers_inside_each_wide_edge(self):
        print("prescaler_range: refinement points, with the time step of their band")
        runs = [(corner, float(mhz), "10p", errors) for corner, mhz, errors in every_corner()]
        self.assertEqual(prescaler_range.refinements(runs),
                         ["typ_1p20V_27C 75p 133.3meg", "typ_1p20V_27C 60p 166.7meg",
                          "typ_1p20V_27C 10p 1667meg,1833meg"])

    def test_wide_ratio_is_split_evenly_in_ratio(self):
        print("prescaler_range: an edge between 1 and 27 MHz is split at 3 and 9 MHz")
        results = {"fast_1p32V_85C": {1.0: 6, 27.0: 0, 860.0: 0, 1000.0: 0}}
        self.assertEqual(prescaler_range.refinements(as_runs(results)),
                         ["fast_1p32V_85C 3333p 3meg", "fast_1p32V_85C 1111p 9meg"])

    def test_narrow_edge_is_left(self):
        print("prescaler_range: an edge within 3% is not refined")
        results = {"typ_1p20V_27C": {860.0: 0, 1000.0: 0, 1020.0: 1}}
        self.assertEqual(prescaler_range.refinements(as_runs(results)), [])

    def test_stopped_neighbour_is_run_again_with_half_the_step(self):
        print("prescaler_range: a neighbour without a figure is run once more, then refined past")
        runs = [("typ_1p20V_27C", 3.162, "3162p", None), ("typ_1p20V_27C", 10.0, "1000p", 0),
                ("typ_1p20V_27C", 860.0, "10p", 0), ("typ_1p20V_27C", 1000.0, "10p", 0)]
        self.assertEqual(prescaler_range.refinements(runs), ["typ_1p20V_27C 1581p 3.162meg"])
        again = runs + [("typ_1p20V_27C", 3.162, "1581p", None)]
        self.assertEqual(prescaler_range.refinements(again)[0], "typ_1p20V_27C 2155p 4.641meg")
        fixed = runs + [("typ_1p20V_27C", 3.162, "1581p", 0)]
        self.assertEqual(prescaler_range.results_of(fixed)["typ_1p20V_27C"][3.162], 0)

    def test_run_lines_group_by_step(self):
        print("prescaler_range: carriers share a line where they share a time step")
        lines = prescaler_range.run_lines(["typ_1p20V_27C", "fast_1p32V_85C"], [1000, 100, 860])
        self.assertEqual(lines, ["typ_1p20V_27C,fast_1p32V_85C 100p 100meg",
                                 "typ_1p20V_27C,fast_1p32V_85C 10p 860meg,1000meg"])

    def test_grid_runs_every_corner(self):
        print("prescaler_range: the coarse grid runs every corner from 1 MHz to 6 GHz")
        lines = prescaler_range.grid_lines()
        self.assertEqual(sorted({line.split()[0] for line in lines}), sorted(CORNERS))
        self.assertIn("typ_1p20V_27C 10000p 1meg", lines)
        self.assertIn("fast_1p32V_85C 10p 860meg,1000meg,1500meg,2000meg,3000meg,4000meg,6000meg", lines)


class Table(unittest.TestCase):
    def test_known_table_in_either_order(self):
        print("prescaler_range: the same table from folders and rows in either order")
        runs = every_corner()
        with tempfile.TemporaryDirectory() as root:
            first = write_sweep(root, "low", [run for run in runs if run[1] < 860])
            second = write_sweep(root, "high", [run for run in runs if run[1] >= 860], reverse=True)
            one = prescaler_range.table([first, second])
            other = prescaler_range.table([second, first])
        self.assertEqual(one, other)
        lines, verdict, runs_table, extent, stopped = one
        self.assertIn("| typ_1p20V_27C | 200 | 100, 3 errors | 1500 | 2000, 4 errors | inside |", lines)
        self.assertIn("| slow_1p05V_m40C | 100 | none, lowest run | 2000 | none, highest run | inside |", lines)
        self.assertEqual(verdict, "860 to 1000 MHz is inside the range at every corner.")
        self.assertIn("| 100 | 3 errors | correct | correct | correct | correct |", runs_table)
        self.assertEqual(extent, (100.0, 2000.0))
        self.assertEqual(stopped, [])

    def test_band_outside_is_named(self):
        print("prescaler_range: a corner that fails in the band is named")
        typical = {**TYPICAL, 860: 6}
        with tempfile.TemporaryDirectory() as root:
            folder = write_sweep(root, "all", every_corner(typical))
            _, verdict, _, _, _ = prescaler_range.table([folder])
        self.assertEqual(verdict, "860 to 1000 MHz is outside the range at typ_1p20V_27C.")

    def test_whole_output(self):
        print("prescaler_range: the written table names its source and its run time")
        with tempfile.TemporaryDirectory() as root:
            folder = write_sweep(root, "all", every_corner())
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                self.assertEqual(prescaler_range.main(["prescaler_range.py", "table", str(folder)]), 0)
        text = output.getvalue()
        self.assertIn("extracted layouts of prescaler", text)
        self.assertIn("35 runs, 17.5 minutes of run time", text)


class BadInput(unittest.TestCase):
    def test_missing_values_fail(self):
        print("prescaler_range: a folder without values is an error")
        with tempfile.TemporaryDirectory() as root, self.assertRaises(FileNotFoundError):
            prescaler_range.read_runs([root])

    def test_folder_without_runs_fails(self):
        print("prescaler_range: values without any run folder are an error")
        with tempfile.TemporaryDirectory() as root:
            spec = Path(root, "spec")
            spec.mkdir()
            (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
            with self.assertRaises(FileNotFoundError):
                prescaler_range.read_runs([root])

    def test_value_without_a_run_fails(self):
        print("prescaler_range: a value with no run folder is an error")
        with tempfile.TemporaryDirectory() as root:
            folder = write_sweep(root, "all", [("typ_1p20V_27C", 860, 0)])
            with open(folder / "spec" / "values.csv", "a") as handle:
                handle.write("prescaler_division,typ_1p20V_27C fck=1000meg,0,,layout\n")
            with self.assertRaises(ValueError):
                prescaler_range.read_runs([folder])

    def test_garbled_values_fail(self):
        print("prescaler_range: garbled values are an error")
        with tempfile.TemporaryDirectory() as root:
            spec = Path(root, "spec")
            spec.mkdir()
            (spec / "values.csv").write_text("prescaler_division;typ;0\n")
            with self.assertRaises(ValueError):
                prescaler_range.read_runs([root])

    def test_unreadable_where_fails(self):
        print("prescaler_range: a run named by an unknown corner is an error")
        with tempfile.TemporaryDirectory() as root:
            folder = write_sweep(root, "all", [("nokit_1p2V_27C", 860, 0)])
            with self.assertRaises(ValueError):
                prescaler_range.read_runs([folder])

    def test_garbled_or_missing_figure_is_no_figure(self):
        print("prescaler_range: an unreadable or missing value is a run without a figure")
        with tempfile.TemporaryDirectory() as root:
            folder = write_sweep(root, "all", [("typ_1p20V_27C", 860, "nan"), ("typ_1p20V_27C", 1000, "x"),
                                               ("typ_1p20V_27C", 2000, None)], step="10p")
            self.assertEqual(prescaler_range.results_of(prescaler_range.read_runs([folder])),
                             {"typ_1p20V_27C": {860.0: None, 1000.0: None, 2000.0: None}})

    def test_schematic_runs_fail(self):
        print("prescaler_range: a sweep of the schematic is an error")
        with tempfile.TemporaryDirectory() as root:
            folder = write_sweep(root, "all", every_corner(), netlist="schematic")
            with self.assertRaises(ValueError):
                prescaler_range.read_runs([folder])

    def test_missing_corner_fails(self):
        print("prescaler_range: a sweep without every corner is an error")
        with tempfile.TemporaryDirectory() as root:
            folder = write_sweep(root, "all", [run for run in every_corner() if run[0] != "fast_1p32V_85C"])
            with self.assertRaises(ValueError):
                prescaler_range.table([folder])

    def test_runs_that_disagree_fail(self):
        print("prescaler_range: the same carrier with two different counts is an error")
        with tempfile.TemporaryDirectory() as root:
            first = write_sweep(root, "one", [("typ_1p20V_27C", 860, 0)])
            second = write_sweep(root, "two", [("typ_1p20V_27C", 860, 2)])
            with self.assertRaises(ValueError):
                prescaler_range.results_of(prescaler_range.read_runs([first, second]))


if __name__ == "__main__":
    unittest.main()
