"""Tests of the wrdata reader"""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import wrdata  # noqa: E402

GOOD = """ v-sweep           dc1.i_up          i_dn              mismatch
 3.0000000000e-01  1.9752440506e+01  1.9718821156e+01  1.7034849929e-01
 3.0500000000e-01  1.9782083671e+01  2.0754212596e+01 -4.8e-01
"""


class WrdataTest(unittest.TestCase):
    def read(self, text, names=None):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "sweep.dat")
            path.write_text(text)
            return wrdata.read_wrdata(path, names)

    def test_columns_by_name(self):
        print("wrdata: each column under its own vector name")
        columns = self.read(GOOD, ["dc1.i_up", "i_dn"])
        self.assertEqual(columns["v-sweep"], [0.3, 0.305])
        self.assertEqual(columns["dc1.i_up"], [19.752440506, 19.782083671])
        self.assertEqual(columns["i_dn"][1], 20.754212596)
        self.assertEqual(columns["mismatch"][1], -0.48)

    def test_bad_files_fail(self):
        print("wrdata: no header, a short row, a nan, a missing vector or an empty file fails")
        with self.assertRaises(ValueError):
            self.read(GOOD.split("\n", 1)[1])
        with self.assertRaises(ValueError):
            self.read(GOOD + " 3.1e-01 1.0\n")
        with self.assertRaises(ValueError):
            self.read(GOOD.replace("-4.8e-01", "nan"))
        with self.assertRaises(ValueError):
            self.read(GOOD, ["i_up"])
        with self.assertRaises(ValueError):
            self.read(" v-sweep i_dn\n")
        with self.assertRaises(OSError):
            wrdata.read_wrdata("/nonexistent/sweep.dat")


if __name__ == "__main__":
    unittest.main()
