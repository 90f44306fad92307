"""Tests of the prescaler period count"""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import synthetic  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "post" / "prescaler_count.py"
CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.0
NS = 1e-9
PS = 1e-12
RAMP = 20 * PS

# the bench's plan: flush, divide-by-5 from cycle 10, divide-by-4 from cycle 30, end at 54
PLAN = [(1 + 10.3) * NS, (1 + 30.3) * NS, (1 + 54.3) * NS]
GOOD_PO = [(1 + cycle + 0.7) * NS for cycle in (2, 6, 10, 15, 20, 25, 30, 34, 38, 42, 46, 50, 54, 59)]
DIV4_CLOCKS = [(1 + cycle) * NS for cycle in (33, 37, 41, 45, 49, 53)]
STOP = 64 * NS


def logic(edges, start_high=False):
    return synthetic.logic(edges, VDD, start_high, RAMP)


def record(path, po=GOOD_PO, plan=PLAN, ripples=(150, 180, 250, 200, 170, 160), drop=None, divide_by_4=True,
           dips=(), divide_by_5=True, glitches=()):
    """A run with a 1 ns carrier (rising at whole ns), PO rising at the given times,
    a decision 30 ps into each divide-by-4 high phase and the ripple's end at the
    given delays (ps). n3 falls linearly over 100 ps, so it reaches 10% of VDD 90 ps
    after it starts. One more decision in the divide-by-5 segment ends 1.2 ns late
    and must be left out of the ripple. Without divide_by_4, the ring node
    stops before the divide-by-4 segment. Each dip (ns, level) pulls n3 down to
    level for an instant, and one at 16.3 ns adds a divide-by-5 decision at 16.03 ns.
    Without divide_by_5, n1 never falls in the divide-by-5 segment. Each glitch (ns)
    flips n1 for 30 ps."""
    clock = []
    for cycle in range(1, int(STOP / NS)):
        clock += [cycle * NS - RAMP / 2, (cycle + 0.45) * NS - RAMP / 2]
    decisions = [moment + 30 * PS for moment in DIV4_CLOCKS] + [21 * NS + 30 * PS]
    if any(abs(moment - 16.3) < 1e-6 for moment, _ in dips):
        decisions.append(16 * NS + 30 * PS)
    ends = [moment + delay * PS for moment, delay in zip(DIV4_CLOCKS, ripples)] + [21 * NS + 1200 * PS]
    if drop is not None:
        del ends[drop]
    if not divide_by_4:
        decisions, ends = decisions[-1:], ends[-1:]
    if not divide_by_5:
        decisions, ends = decisions[:-1], ends[:-1]
    nnext = [(0.0, VDD)]
    for end in sorted(ends):
        start = end - 90 * PS
        nnext += [(start, VDD), (start + 100 * PS, 0.0), (start + NS, 0.0), (start + NS + RAMP, VDD)]
    for moment, level in dips:
        nnext += [(moment * NS - 100 * PS, VDD), (moment * NS, level), (moment * NS + 100 * PS, VDD)]
    nnext.sort()
    signals = {
        "ck": logic(clock),
        "po": logic([edge for rise in po for edge in (rise - RAMP / 2, rise + NS)]),
        "d": logic([moment - RAMP / 2 for moment in plan]),
        "nprev": logic(sorted([edge for moment in decisions for edge in (moment - RAMP / 2, moment + 2 * NS)]
                              + [edge for moment in glitches for edge in (moment * NS, moment * NS + 30 * PS)]),
                       start_high=True),
        "nnext": nnext,
    }
    synthetic.write_record(path, signals, STOP)


def run(folder, vdd=VDD):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done.returncode, figures


class Counting(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_correct_division_has_no_error(self):
        record(self.folder / "count_a.dat")
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertEqual(figures["errors"], 0)
        self.assertAlmostEqual(figures["ripple_ps"], 250.0, delta=0.5)
        self.assertAlmostEqual(figures["ripple_margin_ps"], 100.0, delta=0.5)
        self.assertAlmostEqual(figures["hold_pct"], 100.0, delta=0.1)

    def test_hold_is_the_lowest_n3_after_a_divide_by_5_decision(self):
        record(self.folder / "count_a.dat", dips=[(21.6, 0.62)])
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertEqual(figures["errors"], 0)
        self.assertAlmostEqual(figures["hold_pct"], 62.0, delta=0.1)

    def test_lowest_hold_in_either_order(self):
        for dips in ([(16.3, 0.7), (21.3, 0.5)], [(16.3, 0.5), (21.3, 0.7)]):
            with self.subTest(dips=dips):
                record(self.folder / "count_a.dat", dips=dips)
                self.assertAlmostEqual(run(self.folder)[1]["hold_pct"], 50.0, delta=0.1)

    def test_glitch_of_n1_is_no_decision(self):
        # n1 dips for 30 ps at 26.5 ns, and n3 dips in that cycle too
        record(self.folder / "count_a.dat", glitches=[26.5], dips=[(26.7, 0.2)])
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertEqual(figures["errors"], 0)
        self.assertAlmostEqual(figures["hold_pct"], 100.0, delta=0.1)

    def test_n1_bump_across_a_carrier_rise_is_no_decision(self):
        # n1, low after the decision at 21.03 ns, rises past mid-rail just before the carrier
        # rises at 22 ns and falls back just after it, while n3 falls for the next stage
        record(self.folder / "count_a.dat", glitches=[21.98])
        self.assertAlmostEqual(run(self.folder)[1]["hold_pct"], 100.0, delta=0.1)

    def test_dips_outside_the_hold_window(self):
        # one in the low phase before the decision's carrier rise, one after the next rise has begun,
        # and one in a divide-by-4 decision's cycle
        record(self.folder / "count_a.dat", dips=[(20.8, 0.3), (22.1, 0.3), (47.5, 0.3)])
        self.assertAlmostEqual(run(self.folder)[1]["hold_pct"], 100.0, delta=0.1)

    def test_po_next_to_a_rising_carrier_edge(self):
        # at slow corners the buffered PO lands within a few ps of a carrier rise,
        # before it in divide-by-5 and after it in divide-by-4
        launches_div5 = {10, 15, 20, 25, 54, 59}
        cycles = (2, 6, 10, 15, 20, 25, 30, 34, 38, 42, 46, 50, 54, 59)
        po = [(cycle + 1.99 if cycle in launches_div5 else cycle + 2.01) * NS for cycle in cycles]
        record(self.folder / "count_a.dat", po=po)
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertEqual(figures["errors"], 0)

    def test_worst_ripple_in_either_order(self):
        for ripples in ((150, 180, 250, 200, 170, 160), (160, 170, 200, 250, 180, 150), (250, 150, 150, 150, 150, 150)):
            with self.subTest(ripples=ripples):
                record(self.folder / "count_a.dat", ripples=ripples)
                self.assertAlmostEqual(run(self.folder)[1]["ripple_ps"], 250.0, delta=0.5)

    def test_long_period_is_two_errors(self):
        po = [moment + NS if abs(moment - 21.7 * NS) < PS else moment for moment in GOOD_PO]
        record(self.folder / "count_a.dat", po=po)
        self.assertEqual(run(self.folder)[1]["errors"], 2)

    def test_missing_period(self):
        po = [moment for moment in GOOD_PO if abs(moment - 39.7 * NS) > PS]
        record(self.folder / "count_a.dat", po=po)
        self.assertEqual(run(self.folder)[1]["errors"], 2)

    def test_extra_period(self):
        record(self.folder / "count_a.dat", po=sorted(GOOD_PO + [13.7 * NS]))
        self.assertEqual(run(self.folder)[1]["errors"], 3)

    def test_unfinished_ripple_is_an_error(self):
        record(self.folder / "count_a.dat", drop=2)
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertEqual(figures["errors"], 1)
        self.assertAlmostEqual(figures["ripple_ps"], 200.0, delta=0.5)

    def test_stopped_ring_counts_its_errors(self):
        # PO stops after the launch at 26.7 ns, which never closes, and all six divide-by-4 periods are missing
        po = [moment for moment in GOOD_PO if moment < 27 * NS]
        record(self.folder / "count_a.dat", po=po, divide_by_4=False)
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertEqual(figures["errors"], 7)
        self.assertNotIn("ripple_ps", figures)

    def test_runs_add_up_and_worst_ripple_wins(self):
        po = [moment + NS if abs(moment - 21.7 * NS) < PS else moment for moment in GOOD_PO]
        for first, second in (("a", "b"), ("b", "a")):
            with self.subTest(order=first):
                for path in self.folder.glob("count_*.dat"):
                    path.unlink()
                record(self.folder / f"count_{first}.dat", ripples=(300, 150, 150, 150, 150, 150))
                record(self.folder / f"count_{second}.dat", po=po)
                code, figures = run(self.folder)
                self.assertEqual(code, 0)
                self.assertEqual(figures["errors"], 2)
                self.assertAlmostEqual(figures["ripple_margin_ps"], 50.0, delta=0.5)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def assertFails(self, vdd=VDD):
        code, figures = run(self.folder, vdd)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_no_record(self):
        self.assertFails()

    def test_garbled_record(self):
        shutil.copy(CASES / "prescaler_count_garbled.dat", self.folder / "count_a.dat")
        self.assertFails()

    def test_missing_column(self):
        shutil.copy(CASES / "prescaler_count_nocolumn.dat", self.folder / "count_a.dat")
        self.assertFails()

    def test_no_supply_given(self):
        record(self.folder / "count_a.dat")
        self.assertFails(vdd=None)

    def test_plan_not_whole_periods(self):
        record(self.folder / "count_a.dat", plan=[(1 + 10.3) * NS, (1 + 29.3) * NS, (1 + 54.3) * NS])
        self.assertFails()

    def test_plan_without_crossings(self):
        record(self.folder / "count_a.dat", plan=[])
        self.assertFails()

    def test_correct_count_without_a_ripple(self):
        record(self.folder / "count_a.dat", divide_by_4=False)
        code, figures = run(self.folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures["errors"], 0)
        self.assertNotIn("ripple_ps", figures)

    def test_correct_count_without_a_hold(self):
        record(self.folder / "count_a.dat", divide_by_5=False)
        code, figures = run(self.folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures["errors"], 0)
        self.assertNotIn("hold_pct", figures)

    def test_one_bad_record_among_good_ones(self):
        record(self.folder / "count_a.dat")
        shutil.copy(CASES / "prescaler_count_garbled.dat", self.folder / "count_b.dat")
        self.assertFails()


if __name__ == "__main__":
    unittest.main()
