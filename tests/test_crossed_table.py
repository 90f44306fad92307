"""Tests of the crossed-corner table"""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossed_table  # noqa: E402

# one figure set per bench, with a distinct value for each name
LOGS = {
    "prescaler_1g": ("run.log", "power_uw = 42.5\n", "post.log", "errors = 3\nripple_margin_ps = 153.05\n"),
    "pfd_timing": ("run.log", "reset_delay_ps      =  3.30832e+02\nskew_ps = -0.27\nshort_fb_left_frac = 4.9e-06\n", None, None),
    "pump_dc": ("run.log", "i_up_ua = 19.26\ni_dn_ua = 19.38\nmismatch_pct = -0.67\n", None, None),
    "pump_start": ("run.log", "up_ua = 21.35\n", None, None),
    "test_mode": ("run.log", "error_pct = 0.0107\n", None, None),
    "follower_loop": ("run.log", "phase_margin_deg = 84.7\n", None, None),
    "bias_loop": ("run.log", "phase_margin_deg = 84.45\n", None, None),
}


def make_runs(root, skip=None, garble=None, only=None):
    spec = Path(root, "spec")
    spec.mkdir(parents=True)
    (spec / "table.md").write_text("| Row |\n|---|\n")
    for bench, (run_name, run_text, post_name, post_text) in LOGS.items():
        if bench == skip or (only and bench not in only):
            continue
        folder = spec / bench / "ss_1p32V_m40C"
        folder.mkdir(parents=True)
        if bench == garble:
            run_text = run_text.replace("=", ":")
        (folder / run_name).write_text(run_text)
        if post_name:
            (folder / post_name).write_text(post_text)


class CrossedTableTest(unittest.TestCase):
    def test_known_figures(self):
        print("crossed_table: every bench's figures come out under their own names")
        with tempfile.TemporaryDirectory() as root:
            make_runs(root)
            found = {bench: dict(figures) for bench, _, figures in crossed_table.rows(root)}
        self.assertEqual(found["prescaler_1g"], {"errors": 3.0, "ripple_margin_ps": 153.05})
        self.assertAlmostEqual(found["pfd_timing"]["reset_delay_ps"], 330.832)
        self.assertEqual(found["pfd_timing"]["skew_ps"], -0.27)
        self.assertEqual(found["pump_dc"]["mismatch_pct"], -0.67)
        self.assertEqual(found["pump_dc"]["i_up_ua"], 19.26)
        self.assertEqual(found["pump_dc"]["i_dn_ua"], 19.38)

    def test_missing_bench_fails(self):
        print("crossed_table: a bench with no runs fails")
        with tempfile.TemporaryDirectory() as root:
            make_runs(root, skip="test_mode")
            with self.assertRaises(FileNotFoundError):
                crossed_table.rows(root)

    def test_garbled_log_fails(self):
        print("crossed_table: a log whose figures can't be read fails")
        with tempfile.TemporaryDirectory() as root:
            make_runs(root, garble="pump_dc")
            with self.assertRaises(ValueError):
                crossed_table.rows(root)

    def test_two_folders_join(self):
        print("crossed_table: the prescaler's runs in a folder of their own join the others")
        with tempfile.TemporaryDirectory() as root:
            make_runs(Path(root, "main"), skip="prescaler_1g")
            make_runs(Path(root, "prescaler"), only=["prescaler_1g"])
            found = {bench: dict(figures) for bench, _, figures in crossed_table.rows(Path(root, "main"), Path(root, "prescaler"))}
            with self.assertRaises(FileNotFoundError):
                crossed_table.rows(Path(root, "main"))
        self.assertEqual(found["prescaler_1g"], {"errors": 3.0, "ripple_margin_ps": 153.05})
        self.assertEqual(found["test_mode"], {"error_pct": 0.0107})

    def test_missing_summary_fails(self):
        print("crossed_table: a run folder without signoff's table fails")
        with tempfile.TemporaryDirectory() as root:
            make_runs(root)
            Path(root, "spec", "table.md").unlink()
            with self.assertRaises(FileNotFoundError):
                crossed_table.main(root)

    def test_missing_second_summary_fails(self):
        print("crossed_table: a second run folder without signoff's table fails")
        with tempfile.TemporaryDirectory() as root:
            make_runs(Path(root, "main"))
            make_runs(Path(root, "prescaler"), only=["prescaler_1g"])
            Path(root, "prescaler", "spec", "table.md").unlink()
            with self.assertRaises(FileNotFoundError):
                crossed_table.main(Path(root, "main"), Path(root, "prescaler"))


if __name__ == "__main__":
    unittest.main()
