"""Tests of the counters' gate-level SPICE writer"""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import counters_spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "tools" / "counters_spice.py"
CDL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
PORTS = """module swallow_counters(clk, resetn, pd, hold, refclk, updn, ch, div5, fb, arm, lock);
  input clk; input resetn; input pd; input hold; input refclk; input updn; input [6:0] ch;
  output div5; output fb; output arm; output lock;
  wire _0_;
"""


def convert(body, ports=PORTS):
    return counters_spice.convert(ports + body + "endmodule\n", CDL.read_text())


class KnownAnswer(unittest.TestCase):
    def test_two_cells(self):
        print("counters_spice: two cells, an assign onto FB and an open Q_N")
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "counters.spice"
            result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "counters_spice_two_cells.v"),
                                     str(output), "--cdl", str(CDL)], capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(output.read_text(), (CASES / "counters_spice_two_cells.spice").read_text())
        self.assertIn("2 cells of 2 kinds", result.stderr)

    def test_pin_order_follows_the_cdl(self):
        print("counters_spice: a cell's pins in the order of its .SUBCKT line")
        cdl = ".SUBCKT sg13g2_inv_1 VSS A Y VDD\n*.PININFO A:I Y:O VDD:B VSS:B\n.ENDS\n"
        text, used = counters_spice.convert(PORTS + "sg13g2_inv_1 u (.A(hold), .Y(arm));\nendmodule\n", cdl)
        self.assertIn("Xu VSS HOLD ARM VDDC sg13g2_inv_1\n", text)
        self.assertEqual(used, {"sg13g2_inv_1": 1})


class Refusals(unittest.TestCase):
    def test_garbled_netlist_fails(self):
        print("counters_spice: a netlist cut short inside a cell")
        with self.assertRaisesRegex(counters_spice.MappingError, "ends early"):
            counters_spice.convert((CASES / "counters_spice_garbled.v").read_text(), CDL.read_text())

    def test_unknown_cell_fails(self):
        print("counters_spice: a cell that the kit's CDL does not have")
        with self.assertRaisesRegex(counters_spice.MappingError, "sg13g2_inv_9"):
            counters_spice.convert((CASES / "counters_spice_unknown_cell.v").read_text(), CDL.read_text())

    def test_constant_assign_fails(self):
        print("counters_spice: an assign of a constant")
        with self.assertRaisesRegex(counters_spice.MappingError, "tie cell"):
            convert("assign lock = 1'h0;\n")

    def test_assign_between_pins_fails(self):
        print("counters_spice: an assign that joins two pins")
        with self.assertRaisesRegex(counters_spice.MappingError, "joins pins"):
            convert("assign _0_ = fb;\nassign arm = _0_;\n")

    def test_bus_bit_without_pin_fails(self):
        print("counters_spice: a channel bit that the subcircuit has no pin for")
        with self.assertRaisesRegex(counters_spice.MappingError, r"ch\[7\]"):
            convert("", PORTS.replace("input [6:0] ch;", "input [7:0] ch;"))

    def test_open_input_fails(self):
        print("counters_spice: a cell input left open")
        with self.assertRaisesRegex(counters_spice.MappingError, "open"):
            convert("sg13g2_inv_1 u (.Y(arm));\n")

    def test_missing_cdl_fails(self):
        print("counters_spice: no CDL file")
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "counters_spice_two_cells.v"),
                                     str(Path(folder) / "out.spice"), "--cdl", str(Path(folder) / "none.cdl")],
                                    capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
