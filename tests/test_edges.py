"""Tests of the shared edge finder"""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "post"))
import edges  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class ReadColumns(unittest.TestCase):
    def test_reads_named_columns(self):
        columns = edges.read_columns(CASES / "prescaler_edges_ok.dat")
        self.assertEqual(list(columns), ["time", "ck", "po"])
        self.assertEqual(columns["time"], [0.0, 1e-9, 2e-9, 3e-9, 4e-9])
        self.assertEqual(columns["po"], [1.0, 1.0, 0.0, 0.5, 1.0])

    def test_rejects_bad_files(self):
        for name in ("garbled", "ragged", "noheader", "backwards", "nan"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                edges.read_columns(CASES / f"prescaler_edges_{name}.dat")

    def test_other_scale_and_named_columns(self):
        columns = edges.read_columns(CASES / "pump_dc_sweep_ok.dat", "v-sweep", ["dc1.i_up", "i_dn"])
        self.assertEqual(columns["v-sweep"], [0.3, 0.305])
        self.assertEqual(columns["i_dn"], [19.7, 20.8])
        self.assertEqual(columns["mismatch"], [0.17, -0.48])
        with self.assertRaises(ValueError):
            edges.read_columns(CASES / "pump_dc_sweep_ok.dat")
        with self.assertRaises(ValueError):
            edges.read_columns(CASES / "pump_dc_sweep_ok.dat", "v-sweep", ["i_up"])

    def test_missing_file_raises(self):
        with self.assertRaises(OSError):
            edges.read_columns(CASES / "prescaler_edges_absent.dat")


class Crossings(unittest.TestCase):
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    triangle = [0.0, 1.0, 0.0, 1.0, 0.0]

    def test_rising_and_falling_are_told_apart(self):
        self.assertEqual(edges.crossings(self.time, self.triangle, 0.5, "rise"), [0.5, 2.5])
        self.assertEqual(edges.crossings(self.time, self.triangle, 0.5, "fall"), [1.5, 3.5])

    def test_interpolates_at_the_level(self):
        self.assertAlmostEqual(edges.crossings(self.time, self.triangle, 0.25, "rise")[0], 0.25)
        self.assertAlmostEqual(edges.crossings(self.time, self.triangle, 0.1, "fall")[0], 1.9)

    def test_sample_on_the_level_counts_once(self):
        self.assertEqual(edges.crossings([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5, "rise"), [1.0])

    def test_unknown_direction_raises(self):
        with self.assertRaises(ValueError):
            edges.crossings(self.time, self.triangle, 0.5, "up")


class Counting(unittest.TestCase):
    clock = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0]

    def test_count_is_half_open(self):
        self.assertEqual(edges.count_between(self.clock, 2.0, 5.0), 3)
        self.assertEqual(edges.count_between(self.clock, 2.5, 5.5), 3)
        self.assertEqual(edges.count_between(self.clock, 5.0, 2.0), 0)

    def test_cycles_between_marks(self):
        self.assertEqual(edges.cycles_between(self.clock, [0.7, 5.7, 9.7]), [5, 4])
        self.assertEqual(edges.cycles_between(self.clock, [0.7, 4.7, 9.7]), [4, 5])
        self.assertEqual(edges.cycles_between(self.clock, [0.7]), [])

    def test_neighbours(self):
        self.assertEqual(edges.last_before(self.clock, 3.5), 3.0)
        self.assertEqual(edges.last_before(self.clock, 3.0), 2.0)
        self.assertIsNone(edges.last_before(self.clock, 1.0))
        self.assertEqual(edges.first_after(self.clock, 3.5), 4.0)
        self.assertEqual(edges.first_after(self.clock, 3.0), 4.0)
        self.assertIsNone(edges.first_after(self.clock, 9.0))


if __name__ == "__main__":
    unittest.main()
